// Phase generator of the ganfll sampling FLL. One update is four VCO periods
// (eight half-periods h0 to h7): C0 is reset in h0, discharges from the rising
// edge that starts h2 to the one that starts h4, is sampled in h5 and h6, and
// the integrator output is gated onto C_INT in h6. A period counter runs on the
// rising VCO edge, and the clock level splits each period into its two halves.
// The discharge output is only the D input of the transistor flip-flop in
// ganfll_drivers, which takes both window edges from the VCO. The VCTRL start
// clamp is released after 16 VCO periods, RANGE is taken at the start of an
// update, and EN low resets everything.

module ganfll_phasegen (
  input  logic [2:0] in,   // {range, en, clk}
  output logic [6:0] out   // {rdy, clamp, range_q, integrate, sample, discharge_next, reset}
);

  localparam int ClampPeriods = 16;
  localparam int ReadyUpdates = 32;

  logic clk, en, range_in;
  assign clk      = in[0];
  assign en       = in[1];
  assign range_in = in[2];

  logic [1:0] period;
  logic [4:0] start_count;
  logic [5:0] update_count;
  logic       released, range_q, ready;
  logic       clamp;

  // every register resets to zero, which is also the state the co-simulation starts in
  assign clamp = !released;

  always_ff @(posedge clk or negedge en) begin
    if (!en) begin
      period       <= 2'd0;
      start_count  <= 5'd0;
      update_count <= 6'd0;
      released     <= 1'b0;
      range_q      <= 1'b0;
      ready        <= 1'b0;
    end else begin
      period <= period + 2'd1;

      if (clamp) begin
        start_count <= start_count + 5'd1;
        if (start_count == 5'(ClampPeriods - 1))
          released <= 1'b1;
      end

      // new update starts: take RANGE and count updates toward RDY
      if (period == 2'd3) begin
        range_q <= range_in;
        if (!clamp && !ready) begin
          update_count <= update_count + 6'd1;
          if (update_count == 6'(ReadyUpdates - 1))
            ready <= 1'b1;
        end
      end
    end
  end

  // Discharge D, high from the falling edge that starts h1 to the one that
  // starts h3. It changes half a period before each rising edge that the
  // drivers' flip-flop takes it on.
  logic discharge_next;

  always_ff @(negedge clk or negedge en) begin
    if (!en)
      discharge_next <= 1'b0;
    else
      discharge_next <= (period == 2'd0);
  end

  // half-period decode: the clock is high in the even half-periods
  logic reset_phase, sample_phase, integrate_phase;
  assign reset_phase     = en && (period == 2'd0) && clk;
  assign sample_phase    = en && (((period == 2'd2) && !clk) || ((period == 2'd3) && clk));
  assign integrate_phase = en && (period == 2'd3) && clk && !clamp;

  assign out = {ready, clamp, range_q, integrate_phase, sample_phase, discharge_next, reset_phase};

endmodule
