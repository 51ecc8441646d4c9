// Real-number model of one kernbalance channel.
// Every analog net is a real (volts, amperes) that each block advances with a
// fixed time step. The block figures are parameters, which the model bench
// takes from block runs at one corner; the defaults are those of the typical
// corner. The trim logic is rtl/trim_sar.sv itself.

`timescale 1ns / 1ps

// TIA: one pole, Rf*Cf, and Cf doubled in the high range
module kb_tia #(
    parameter real Ohms = 2.5e3,
    parameter real TauLowNs = 15.1,
    parameter real TauHighNs = 28.9,
    parameter real StepNs = 0.25
) (
    input  real  current,
    input  logic range_hi,
    output real  vout
);

  real tau_ns;

  initial vout = 0.0;

  always #(StepNs) begin
    tau_ns = range_hi ? TauHighNs : TauLowNs;
    vout = vout + StepNs / tau_ns * (Ohms * current - vout);
  end

endmodule


// VGA: series coupling, then the gain that the control sets
// The gain law is the block run's own table of gain against control,
// interpolated linearly, so the slope that sets the loop gain is the
// transistors' at every control voltage. After a light step the coupling
// holds the step of mean at the input for microseconds, and the pulse top
// then passes with a gain that moves with that offset (quadratic fit from
// the block run).
module kb_vga #(
    parameter LawFile = "vga_law.txt",
    parameter real CouplingNs = 4000.0,
    parameter real OffsetGain1 = 0.0,
    parameter real OffsetGain2 = 0.0,
    parameter real PeriodNs = 25.0,
    parameter real StepNs = 0.25
) (
    input  real vin,
    input  real vc,
    output real tap,
    output real gain
);

  localparam int MaxPoints = 256;
  localparam int StepsPerPeriod = int'(PeriodNs / StepNs);

  real law_vc[MaxPoints];
  real law_gain[MaxPoints];
  int points;
  real base, coupled, offset, offset_sum;
  real history[StepsPerPeriod];
  int slot;
  logic started;

  initial begin
    int file, status;
    real control, value;
    file = $fopen(LawFile, "r");
    if (file == 0) $fatal(1, "kb_vga: no gain law in %s", LawFile);
    points = 0;
    while (!$feof(file) && points < MaxPoints) begin
      status = $fscanf(file, "%f %f\n", control, value);
      if (status == 2) begin
        law_vc[points] = control;
        law_gain[points] = value;
        points = points + 1;
      end else if (status != -1) begin
        $fatal(1, "kb_vga: unreadable line in %s", LawFile);
      end
    end
    $fclose(file);
    if (points < 2) $fatal(1, "kb_vga: %s holds fewer than two points", LawFile);
    for (int k = 1; k < points; k++)
      if (law_vc[k] <= law_vc[k-1]) $fatal(1, "kb_vga: control not rising in %s", LawFile);
    tap = 0.0;
    gain = law_gain[0];
    started = 1'b0;
    offset_sum = 0.0;
    slot = 0;
    foreach (history[k]) history[k] = 0.0;
  end

  function automatic real gain_at(input real control);
    int k;
    if (control <= law_vc[0]) return law_gain[0];
    if (control >= law_vc[points-1]) return law_gain[points-1];
    k = 1;
    while (law_vc[k] < control) k = k + 1;
    return law_gain[k-1] + (law_gain[k] - law_gain[k-1])
           * (control - law_vc[k-1]) / (law_vc[k] - law_vc[k-1]);
  endfunction

  // The coupling starts charged to the first input, as at the operating point.
  // The offset is the coupled input's mean over the last laser period.
  always #(StepNs) begin
    if (!started) begin
      base = vin;
      started = 1'b1;
    end
    base = base + StepNs / CouplingNs * (vin - base);
    coupled = vin - base;
    offset_sum = offset_sum + coupled - history[slot];
    history[slot] = coupled;
    slot = (slot + 1) % StepsPerPeriod;
    offset = offset_sum / StepsPerPeriod;
    gain = gain_at(vc) * (1.0 + OffsetGain1 * offset + OffsetGain2 * offset * offset);
    tap = gain * coupled;
  end

endmodule


// Peak detector, period by period
// Each laser period gives the tap's top above its own mean, as the detector's
// high-pass input sees it. The output moves towards its dark level plus the
// swing gain times the part of that top above a knee: up with the
// follower's attack time constant, down no faster than the bleed lets the
// hold capacitor fall.
module kb_detector #(
    parameter real DarkV = 1.77,
    parameter real SwingGain = 1.56,
    parameter real KneeV = 0.043,
    parameter real AttackNs = 47.0,
    parameter real DecayVPerUs = 0.56,
    parameter real PeriodNs = 25.0,
    parameter real StepNs = 0.25
) (
    input  real tap,
    input  real offset,
    output real det
);

  localparam int StepsPerPeriod = int'(PeriodNs / StepNs);

  int count;
  real top_max, top_sum, top, target;

  initial begin
    det = DarkV;
    count = 0;
    top_max = -1.0e9;
    top_sum = 0.0;
  end

  always #(StepNs) begin
    top_max = (tap > top_max) ? tap : top_max;
    top_sum = top_sum + tap;
    count = count + 1;
    if (count == StepsPerPeriod) begin
      top = top_max - top_sum / StepsPerPeriod;
      target = DarkV + offset + SwingGain * ((top > KneeV) ? top - KneeV : 0.0);
      if (target > det)
        det = det + (target - det) * (1.0 - $exp(-PeriodNs / AttackNs));
      else if (det - DecayVPerUs * 1.0e-3 * PeriodNs > target)
        det = det - DecayVPerUs * 1.0e-3 * PeriodNs;
      else
        det = target;
      count = 0;
      top_max = -1.0e9;
      top_sum = 0.0;
    end
  end

endmodule


// Offset DAC: moves det_r - det_s by one step a code
// The half unit sinks on the Reference side, so HalfV is negative.
module kb_dac #(
    parameter real StepV = 1.5e-3,
    parameter real HalfV = -0.75e-3
) (
    input  logic [4:0] code,
    input  logic       half,
    output real        offset
);

  always @* offset = (real'(code) - 16.0) * StepV + (half ? HalfV : 0.0);

endmodule


// AGC integrator and the Reference control mux
// det_r drives the inverting side, so vint falls while det_r is above det_s.
// While reset (hold, or rst during trim) C1 is shorted and vint follows vp,
// which sits at det_s.
module kb_integrator #(
    parameter real TauNs = 202.0,
    parameter real OffsetV = 0.0,
    parameter real RailLowV = 0.1,
    parameter real RailHighV = 3.2,
    parameter real StepNs = 0.25
) (
    input  real  det_s,
    input  real  det_r,
    input  real  vmid,
    input  real  gain_set,
    input  logic rst,
    input  logic hold,
    input  logic trim,
    output real  vint,
    output real  vctl
);

  initial vint = vmid;

  always #(StepNs) begin
    if (hold || (trim && rst)) vint = det_s;
    else vint = vint - StepNs / TauNs * (det_r - det_s + OffsetV);
    if (vint < RailLowV) vint = RailLowV;
    if (vint > RailHighV) vint = RailHighV;
    vctl = trim ? vmid : (hold ? gain_set : vint);
  end

endmodule


// Trim comparator: vint against its sample, latched at the strobe
// dec is high when vint rose since the sample by more than the offset.
module kb_comparator #(
    parameter real OffsetV = 0.0,
    parameter real StepNs = 0.25
) (
    input  real  vin,
    input  logic sample,
    input  logic strobe,
    output logic dec
);

  real held;

  initial begin
    held = 0.0;
    dec = 1'b0;
  end

  always #(StepNs) if (sample) held = vin;

  always @(posedge strobe) dec <= (vin - held) > OffsetV;

endmodule


// The channel
// Both VGAs see the same law; the Signal one sits at vmid. The subtractor's
// output is the difference of the two VGA outputs, which is all that the
// imbalance reads. Its summing nodes are no virtual ground at the pulse
// harmonics: each carries a share of the difference of the two VGA outputs,
// which adds to one tap and subtracts from the other, so the detectors see
// an imbalance grown by 1 + 2 * SummingShare.
module kernbalance_model #(
    parameter real TiaOhms = 2.5e3,
    parameter real TiaTauLowNs = 15.1,
    parameter real TiaTauHighNs = 28.9,
    parameter VgaLawFile = "vga_law.txt",
    parameter real CouplingNs = 4000.0,
    parameter real OffsetGain1 = 0.0,
    parameter real OffsetGain2 = 0.0,
    parameter real DarkSignalV = 1.77,
    parameter real DarkReferenceV = 1.77,
    parameter real SwingGain = 1.56,
    parameter real KneeV = 0.043,
    parameter real AttackNs = 47.0,
    parameter real DecayVPerUs = 0.56,
    parameter real IntegratorTauNs = 202.0,
    parameter real IntegratorOffsetV = 0.0,
    parameter real RailLowV = 0.1,
    parameter real RailHighV = 3.2,
    parameter real DacStepV = 1.5e-3,
    parameter real DacHalfV = -0.75e-3,
    parameter real SummingShare = 0.0,
    parameter real ComparatorOffsetV = 0.0,
    parameter real VmidV = 1.815,
    parameter real StepNs = 0.25
) (
    input  real        i_sig,
    input  real        i_ref,
    input  real        gain_set,
    input  logic       agc_hold,
    input  logic       range_hi,
    input  logic       clk,
    input  logic       rst_n,
    input  logic       trim_start,
    input  logic [4:0] code_in,
    input  logic       code_load,
    output real        out,
    output logic       trim_done,
    output logic       trim_error,
    output logic [4:0] trim_code
);

  real tia_s, tia_r, vga_s, vga_r, gain_s, gain_r, summing, tap_s, tap_r;
  real det_s, det_r, dac_offset, vint, vctl;
  real vmid, no_offset;
  logic [4:0] dac;
  logic half, int_rst, stb, trim, dec;

  initial begin
    vmid = VmidV;
    no_offset = 0.0;
  end

  // front end
  kb_tia #(.Ohms(TiaOhms), .TauLowNs(TiaTauLowNs), .TauHighNs(TiaTauHighNs), .StepNs(StepNs))
      tia_sig (.current(i_sig), .range_hi(range_hi), .vout(tia_s));
  kb_tia #(.Ohms(TiaOhms), .TauLowNs(TiaTauLowNs), .TauHighNs(TiaTauHighNs), .StepNs(StepNs))
      tia_ref (.current(i_ref), .range_hi(range_hi), .vout(tia_r));

  // gain stages
  kb_vga #(.LawFile(VgaLawFile), .CouplingNs(CouplingNs), .OffsetGain1(OffsetGain1),
           .OffsetGain2(OffsetGain2), .StepNs(StepNs))
      vga_sig (.vin(tia_s), .vc(vmid), .tap(vga_s), .gain(gain_s));
  kb_vga #(.LawFile(VgaLawFile), .CouplingNs(CouplingNs), .OffsetGain1(OffsetGain1),
           .OffsetGain2(OffsetGain2), .StepNs(StepNs))
      vga_ref (.vin(tia_r), .vc(vctl), .tap(vga_r), .gain(gain_r));

  // subtractor and its summing nodes
  always @* begin
    out = vga_s - vga_r;
    summing = SummingShare * (vga_s - vga_r);
    tap_s = vga_s + summing;
    tap_r = vga_r - summing;
  end

  // detectors and the offset DAC
  kb_dac #(.StepV(DacStepV), .HalfV(DacHalfV)) offset_dac (.code(dac), .half(half), .offset(dac_offset));
  kb_detector #(.DarkV(DarkSignalV), .SwingGain(SwingGain), .KneeV(KneeV), .AttackNs(AttackNs),
                .DecayVPerUs(DecayVPerUs), .StepNs(StepNs))
      det_sig (.tap(tap_s), .offset(no_offset), .det(det_s));
  kb_detector #(.DarkV(DarkReferenceV), .SwingGain(SwingGain), .KneeV(KneeV), .AttackNs(AttackNs),
                .DecayVPerUs(DecayVPerUs), .StepNs(StepNs))
      det_ref (.tap(tap_r), .offset(dac_offset), .det(det_r));

  // integrator, comparator and trim
  kb_integrator #(.TauNs(IntegratorTauNs), .OffsetV(IntegratorOffsetV), .RailLowV(RailLowV),
                  .RailHighV(RailHighV), .StepNs(StepNs))
      integrator (.det_s(det_s), .det_r(det_r), .vmid(vmid), .gain_set(gain_set), .rst(int_rst),
                  .hold(agc_hold), .trim(trim), .vint(vint), .vctl(vctl));
  kb_comparator #(.OffsetV(ComparatorOffsetV), .StepNs(StepNs))
      comparator (.vin(vint), .sample(int_rst), .strobe(stb), .dec(dec));

  trim_sar logic_trim (
      .clk(clk), .rst_n(rst_n), .trim_start(trim_start), .code_in(code_in), .code_load(code_load),
      .dec(dec), .dac(dac), .half(half), .int_rst(int_rst), .stb(stb), .trim(trim),
      .trim_done(trim_done), .trim_error(trim_error), .trim_code(trim_code));

endmodule
