// Offset trim search for the kernbalance detector pair.
// A rising edge on trim_start runs a 5-bit successive approximation from the
// MSB down, with the half step on throughout. For each bit the integrator is
// held in reset, then integrates the loop offset, and a comparator strobe
// tells whether vint rose, in which case the bit is kept. A stored code can be
// loaded with code_load instead.

`timescale 1ns / 1ps

module trim_sar #(
    parameter int ResetCycles = 10,      // 1 us at 10 MHz
    parameter int IntegrateCycles = 80   // 8 us at 10 MHz
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       trim_start,
    input  logic [4:0] code_in,
    input  logic       code_load,
    input  logic       dec,
    output logic [4:0] dac,
    output logic       half,
    output logic       int_rst,
    output logic       stb,
    output logic       trim,
    output logic       trim_done,
    output logic       trim_error,
    output logic [4:0] trim_code
);

  localparam logic [4:0] MidCode = 5'd16;
  localparam int CountBits = $clog2(IntegrateCycles + 1);

  typedef enum logic [2:0] {
    Idle,
    Reset,
    Integrate,
    Strobe,
    Settle,
    Decide
  } state_t;

  state_t state, state_next;
  logic [CountBits-1:0] count, count_next;
  logic [2:0] bit_index, bit_index_next;
  logic [4:0] code, code_next;
  logic trim_done_next, trim_error_next;
  logic [4:0] trim_code_next;

  // synchronisers
  // dec comes from the latch and the two controls from off-chip, none of
  // them from this clock.
  logic start_meta, start_q, start_seen;
  logic load_meta, load_q;
  logic dec_meta, dec_q;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      start_meta <= 1'b0;
      start_q    <= 1'b0;
      start_seen <= 1'b0;
      load_meta  <= 1'b0;
      load_q     <= 1'b0;
      dec_meta   <= 1'b0;
      dec_q      <= 1'b0;
    end else begin
      start_meta <= trim_start;
      start_q    <= start_meta;
      start_seen <= start_q;
      load_meta  <= code_load;
      load_q     <= load_meta;
      dec_meta   <= dec;
      dec_q      <= dec_meta;
    end
  end

  logic start_edge;
  assign start_edge = start_q && !start_seen;

  // search state
  always_comb begin
    state_next      = state;
    count_next      = count;
    bit_index_next  = bit_index;
    code_next       = code;
    trim_done_next  = trim_done;
    trim_error_next = trim_error;
    trim_code_next  = trim_code;

    if (load_q) begin
      state_next      = Idle;
      code_next       = code_in;
      trim_code_next  = code_in;
      trim_done_next  = 1'b1;
      trim_error_next = 1'b0;
    end else begin
      case (state)
        Idle: begin
          if (start_edge) begin
            state_next      = Reset;
            count_next      = '0;
            bit_index_next  = 3'd4;
            code_next       = 5'b10000;
            trim_done_next  = 1'b0;
            trim_error_next = 1'b0;
          end
        end

        Reset: begin
          if (count == CountBits'(ResetCycles - 1)) begin
            state_next = Integrate;
            count_next = '0;
          end else begin
            count_next = count + 1'b1;
          end
        end

        Integrate: begin
          if (count == CountBits'(IntegrateCycles - 1)) begin
            state_next = Strobe;
            count_next = '0;
          end else begin
            count_next = count + 1'b1;
          end
        end

        Strobe: state_next = Settle;

        Settle: state_next = Decide;

        // the decision has passed both synchroniser stages by now
        Decide: begin
          if (!dec_q) begin
            code_next[bit_index] = 1'b0;
          end
          if (bit_index == 3'd0) begin
            state_next      = Idle;
            trim_done_next  = 1'b1;
            trim_code_next  = code_next;
            trim_error_next = (code_next == 5'd0) || (code_next == 5'd31);
          end else begin
            state_next     = Reset;
            bit_index_next = bit_index - 1'b1;
            code_next[bit_index-1'b1] = 1'b1;
          end
        end

        default: state_next = Idle;
      endcase
    end
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state      <= Idle;
      count      <= '0;
      bit_index  <= 3'd4;
      code       <= MidCode;
      trim_done  <= 1'b0;
      trim_error <= 1'b0;
      trim_code  <= MidCode;
    end else begin
      state      <= state_next;
      count      <= count_next;
      bit_index  <= bit_index_next;
      code       <= code_next;
      trim_done  <= trim_done_next;
      trim_error <= trim_error_next;
      trim_code  <= trim_code_next;
    end
  end

  // outputs
  // Registered so that the analog side sees no decoding glitches. int_rst is
  // high whenever no window is integrating, so the comparator tracks vint
  // and its sample node never floats; the integrator obeys it only in trim.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      dac     <= MidCode;
      half    <= 1'b0;
      int_rst <= 1'b1;
      stb     <= 1'b0;
      trim    <= 1'b0;
    end else begin
      dac     <= code_next;
      half    <= (state_next != Idle);
      int_rst <= (state_next == Reset) || (state_next == Idle);
      stb     <= (state_next == Strobe) || (state_next == Settle);
      trim    <= (state_next != Idle);
    end
  end

endmodule
