// The phase generator runs the FLL's update of four VCO periods, eight half-periods h0 to h7, with
// C0 reset in h0, the discharge flip-flop's D input high in h1 and h2, the sampling switches closed
// in h5 and h6 and the integrator gated in h6. Every output comes from a flip-flop, and RST and INT,
// which start on a rising edge and end on a falling one, are each the AND of a rising-edge and a
// falling-edge flop that never change on the same edge, so no output glitches when the counter moves.
// EN low resets everything, the start clamp holds for 16 periods, and RDY rises a fixed number of
// updates after the clamp release or a change of RANGE.

module ganfll_phasegen (
  input  logic [2:0] in,   // {range, en, clk}
  output logic [6:0] out   // {rdy, clamp, range_q, integrate, sample, discharge_next, reset}
);

  localparam int ClampPeriods = 16;

  // 64 updates are 25.6 us in the fast range, past the 20 us allowed for lock from enable.
  // The slow range has the same loop gain per update, so it locks in as many updates.
  localparam int ReadyUpdates = 64;

  logic clk, en, range_in;
  assign clk      = in[0];
  assign en       = in[1];
  assign range_in = in[2];

  // Every register resets to zero, which is also the state the co-simulation starts in, so the
  // clamp output is the inverse of its release flop.
  logic [1:0] period;
  logic [3:0] start_count;
  logic [5:0] update_count;
  logic       released, range_q, ready;
  logic       reset_rise, integrate_rise;
  logic       reset_fall, sample_fall, discharge_next;

  // rising edge
  always_ff @(posedge clk or negedge en) begin
    if (!en) begin
      period         <= 2'd0;
      start_count    <= 4'd0;
      update_count   <= 6'd0;
      released       <= 1'b0;
      range_q        <= 1'b0;
      ready          <= 1'b0;
      reset_rise     <= 1'b0;
      integrate_rise <= 1'b0;
    end else begin
      period <= period + 2'd1;

      // high in h0 and h1, and in h6 and h7 once released
      reset_rise     <= (period == 2'd3);
      integrate_rise <= (period == 2'd2) && released;

      if (!released) begin
        start_count <= start_count + 4'd1;
        if (start_count == 4'(ClampPeriods - 1))
          released <= 1'b1;
      end

      // update boundary: a new RANGE restarts the count toward RDY
      if (period == 2'd3) begin
        range_q <= range_in;
        if (range_in != range_q) begin
          ready        <= 1'b0;
          update_count <= 6'd0;
        end else if (released && !ready) begin
          update_count <= update_count + 6'd1;
          if (update_count == 6'(ReadyUpdates - 1))
            ready <= 1'b1;
        end
      end
    end
  end

  // falling edge
  always_ff @(negedge clk or negedge en) begin
    if (!en) begin
      reset_fall     <= 1'b0;
      sample_fall    <= 1'b0;
      discharge_next <= 1'b0;
    end else begin
      // high in h7 and h0
      reset_fall <= (period == 2'd3);

      // high in h5 and h6
      sample_fall <= (period == 2'd2);

      // Discharge D, high in h1 and h2. It changes half a period before each rising edge that the
      // drivers' flip-flop takes it on. It follows reset_rise rather than the counter, so the
      // partial update before the first rising edge after EN never discharges an unreset C0.
      discharge_next <= reset_rise;
    end
  end

  // RST in h0, INT in h6
  logic reset_phase, integrate_phase;
  assign reset_phase     = reset_rise && reset_fall;
  assign integrate_phase = integrate_rise && sample_fall;

  assign out = {ready, !released, range_q, integrate_phase, sample_fall, discharge_next, reset_phase};

endmodule
