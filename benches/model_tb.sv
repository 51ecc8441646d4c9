// Model testbench: a dark trim, then either one of the balance bench's
// steps or a line of pixels

`timescale 1ns / 1ps

module model_tb #(
    // block figures, from the model bench's block runs
    parameter real TiaOhms = 2.5e3,
    parameter real TiaTauLowNs = 13.0,
    parameter real TiaTauHighNs = 25.0,
    parameter VgaLawFile = "vga_law.txt",
    parameter real CouplingNs = 4000.0,
    parameter real OffsetGain1 = 0.0,
    parameter real OffsetGain2 = 0.0,
    parameter real DarkSignalV = 1.75,
    parameter real DarkReferenceV = 1.75,
    parameter real SwingGain = 0.70,
    parameter real KneeV = 0.0,
    parameter real AttackNs = 20.0,
    parameter real DecayVPerUs = 1.0,
    parameter real IntegratorTauNs = 255.0,
    parameter real IntegratorOffsetV = 0.0,
    parameter real RailLowV = 0.1,
    parameter real RailHighV = 3.2,
    parameter real DacStepV = 1.5e-3,
    parameter real DacHalfV = -0.75e-3,
    parameter real SummingShare = 0.0,
    parameter real ComparatorOffsetV = 0.0,
    parameter real VmidV = 1.815,
    parameter real GainSetV = 1.815,
    // light: Reference current, the ratio after the step, and the tones
    parameter real ReferenceA = 71.43e-6,
    parameter int RangeHigh = 0,
    parameter real Ratio = 0.7,
    parameter real StartUs = 2.0,
    parameter real StepUs = 6.5,
    parameter real DepthCommon = 0.1,
    parameter real DepthSignal = 0.01,
    parameter real PresetV = 1.815,
    // line of pixels: ratio of each pixel from a file, one a line
    parameter int Tracking = 0,
    parameter int Pixels = 100,
    parameter real PixelUs = 5.0,
    parameter PixelFile = "pixels.txt",
    parameter real StepNs = 0.5,
    parameter WaveFile = "model_step.txt"
);

  localparam real Pi = 3.14159265358979;
  // Loop run starts at a whole number of laser periods after the trim.
  localparam real LoopStartNs = 60000.0;
  localparam real SampleNs = 0.5;

  real i_sig, i_ref, out;
  real gain_set;
  logic agc_hold, range_hi, clk, rst_n, trim_start, code_load;
  logic [4:0] code_in;
  logic trim_done, trim_error;
  logic [4:0] trim_code;

  kernbalance_model #(
      .TiaOhms(TiaOhms), .TiaTauLowNs(TiaTauLowNs), .TiaTauHighNs(TiaTauHighNs),
      .VgaLawFile(VgaLawFile), .CouplingNs(CouplingNs), .OffsetGain1(OffsetGain1),
      .OffsetGain2(OffsetGain2),
      .DarkSignalV(DarkSignalV), .DarkReferenceV(DarkReferenceV), .SwingGain(SwingGain),
      .KneeV(KneeV), .AttackNs(AttackNs), .DecayVPerUs(DecayVPerUs),
      .IntegratorTauNs(IntegratorTauNs), .IntegratorOffsetV(IntegratorOffsetV),
      .RailLowV(RailLowV), .RailHighV(RailHighV), .DacStepV(DacStepV), .DacHalfV(DacHalfV),
      .SummingShare(SummingShare), .ComparatorOffsetV(ComparatorOffsetV), .VmidV(VmidV),
      .StepNs(StepNs)
  ) dut (
      .i_sig(i_sig), .i_ref(i_ref), .gain_set(gain_set), .agc_hold(agc_hold),
      .range_hi(range_hi), .clk(clk), .rst_n(rst_n), .trim_start(trim_start),
      .code_in(code_in), .code_load(code_load), .out(out), .trim_done(trim_done),
      .trim_error(trim_error), .trim_code(trim_code));

  // 10 MHz trim clock
  initial clk = 1'b0;
  always #50 clk = ~clk;

  // laser train: sin^2 pulses, 6 ns at the base, every 25 ns from 5 ns on, mean 1
  function automatic real train(input real t_ns);
    real phase;
    if (t_ns < 5.0) return 1.0;
    phase = t_ns - 5.0 - 25.0 * $floor((t_ns - 5.0) / 25.0);
    if (phase >= 6.0) return 0.0;
    return 8.333333333 * $sin(Pi * phase / 6.0) ** 2;
  endfunction

  // pixel ratios
  real pixel_ratio[Pixels];
  initial begin
    int file, status, count;
    if (Tracking) begin
      file = $fopen(PixelFile, "r");
      if (file == 0) $fatal(1, "model_tb: no pixel ratios in %s", PixelFile);
      for (count = 0; count < Pixels; count++) begin
        status = $fscanf(file, "%f\n", pixel_ratio[count]);
        if (status != 1 || pixel_ratio[count] <= 0.0)
          $fatal(1, "model_tb: %s holds %0d readable ratios, not %0d", PixelFile, count, Pixels);
      end
      $fclose(file);
    end
  end

  // photocurrents
  // Dark through the trim. From the loop start the step run gives both
  // inputs the common 1 MHz tone and the Signal input its own 2 MHz one, and
  // the ratio falls in the dark gap after StartUs. The line run holds each
  // pixel's ratio for PixelUs, with steps in the dark gap too.
  real t_ns, envelope, ratio;
  int pixel;
  initial begin
    i_sig = 0.0;
    i_ref = 0.0;
  end
  always #(StepNs) begin
    t_ns = $realtime - LoopStartNs;
    if (t_ns >= 0.0 && Tracking) begin
      pixel = int'($floor((t_ns - 12.0) / (PixelUs * 1e3)));
      ratio = pixel_ratio[(pixel < 0) ? 0 : (pixel >= Pixels) ? Pixels - 1 : pixel];
      i_ref = ReferenceA * train(t_ns);
      i_sig = ReferenceA * ratio * train(t_ns);
    end else if (t_ns >= 0.0) begin
      ratio = (t_ns < StartUs * 1e3 + 12.0) ? 1.0 :
              (t_ns > StartUs * 1e3 + 17.0) ? Ratio :
              1.0 + (Ratio - 1.0) * (t_ns - StartUs * 1e3 - 12.0) / 5.0;
      envelope = 1.0 + DepthCommon * $sin(2.0 * Pi * 1.0e-3 * t_ns);
      i_ref = ReferenceA * envelope * train(t_ns);
      i_sig = ReferenceA * ratio * (envelope + DepthSignal * $sin(2.0 * Pi * 2.0e-3 * t_ns))
              * train(t_ns);
    end
  end

  // controls and the trim
  initial begin
    gain_set = GainSetV;
    agc_hold = 1'b0;
    range_hi = (RangeHigh != 0);
    code_in = 5'd0;
    code_load = 1'b0;
    trim_start = 1'b0;
    rst_n = 1'b0;
    #100 rst_n = 1'b1;
    #400 trim_start = 1'b1;
    #200 trim_start = 1'b0;
    wait (trim_done === 1'b1);
    $display("trim_code = %0d", trim_code);
    $display("trim_error = %0d", trim_error);
    if ($realtime > LoopStartNs - 1000.0) $fatal(1, "model_tb: the trim ran into the loop run");
    // The loop run starts from the integrator preset, as the transistor
    // run's initial condition sets it. The light comes on here, while the
    // transistor run starts lit, so both VGA couplings start charged to the
    // lit mean; a coupling charging from dark would hold an offset for
    // microseconds and compress both paths.
    #(LoopStartNs - $realtime) dut.integrator.vint = PresetV;
    dut.vga_sig.base = TiaOhms * ReferenceA * (Tracking ? pixel_ratio[0] : 1.0);
    dut.vga_ref.base = TiaOhms * ReferenceA;
  end

  // step run: waveforms, times from the loop start
  integer wave;
  initial if (!Tracking) begin
    wave = $fopen(WaveFile, "w");
    if (wave == 0) $fatal(1, "model_tb: cannot write %s", WaveFile);
    $fdisplay(wave, "time outd ref_out ref_in det_diff");
    #(LoopStartNs);
    repeat (int'((StartUs + StepUs) * 1e3 / SampleNs) + 1) begin
      $fdisplay(wave, "%.6e %.9e %.9e %.9e %.9e", ($realtime - LoopStartNs) * 1e-9, out,
                dut.vga_r, dut.tia_r, dut.det_r - dut.det_s);
      #(SampleNs);
    end
    $fclose(wave);
    $finish;
  end

  // line run: each pixel's Reference gain and imbalance over its last
  // microsecond
  // The model's two paths differ only in their VGA gains, so the imbalance
  // is the Reference gain against the ratio times the Signal gain.
  localparam real ReadNs = 1000.0;
  integer record;
  real gain_sum;
  int samples;
  initial if (Tracking) begin
    record = $fopen(WaveFile, "w");
    if (record == 0) $fatal(1, "model_tb: cannot write %s", WaveFile);
    $fdisplay(record, "pixel ratio reference_gain imbalance_pct");
    #(LoopStartNs + 12.0);
    for (int k = 0; k < Pixels; k++) begin
      #(PixelUs * 1e3 - ReadNs);
      gain_sum = 0.0;
      samples = 0;
      repeat (int'(ReadNs / SampleNs)) begin
        gain_sum = gain_sum + dut.gain_r;
        samples = samples + 1;
        #(SampleNs);
      end
      $fdisplay(record, "%0d %.6f %.6f %.6f", k, pixel_ratio[k], gain_sum / samples,
                100.0 * (gain_sum / samples / (pixel_ratio[k] * dut.gain_s) - 1.0));
    end
    $fclose(record);
    $finish;
  end

  initial begin
    #(LoopStartNs - 1000.0);
    if (trim_done !== 1'b1) $fatal(1, "model_tb: the trim did not finish");
  end

endmodule
