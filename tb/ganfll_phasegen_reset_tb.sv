// Reset test of the phase generator: no output may be unknown while EN is low or after it rises

`timescale 1ns / 1ps

module ganfll_phasegen_reset_tb;

  localparam real Period = 100.0;

  logic clk = 1'b0, en, range_in = 1'b0;
  logic running = 1'b0;
  logic [6:0] out;

  ganfll_phasegen dut (.in({range_in, en, clk}), .out(out));

  int reset_checks, unknown_outputs;

  task automatic check(string when);
    for (int i = 0; i < 7; i++) begin
      reset_checks++;
      if ($isunknown(out[i])) begin
        unknown_outputs++;
        $display("error: %.1f ns: out[%0d] is %b %s", $realtime, i, out[i], when);
      end
    end
  endtask

  // The VCO stands still while EN is low after power-up, so the clock only starts with running.
  always begin
    wait (running);
    #(Period * 0.52) clk = 1'b1;
    #(Period * 0.48) clk = 1'b0;
  end

  always @(clk) if (running) #5 check("after a clock edge");

  task automatic hold(int count, string when);
    repeat (count) begin
      #(Period / 2);
      check(when);
    end
  endtask

  initial begin
    // power-up with EN low and the clock stopped
    #0 en = 1'b0;
    #0.001 check("at time zero");
    hold(6, "with EN low");

    // clock running through the start clamp and RDY
    running = 1'b1;
    hold(6, "with EN low");
    #10 en = 1'b1;
    #1 check("as EN rose");
    repeat (300) @(posedge clk);

    // EN low in the reset phase, then in the integration phase
    @(posedge out[0]);
    #10 en = 1'b0;
    #0.001 check("as EN fell in h0");
    hold(6, "with EN low");
    #3 en = 1'b1;
    repeat (300) @(posedge clk);
    @(posedge out[3]);
    #10 en = 1'b0;
    #0.001 check("as EN fell in h6");
    hold(6, "with EN low");

    // EN back high with the clock stopped low, then started
    running = 1'b0;
    @(negedge clk);
    #(Period) en = 1'b1;
    #1 check("with EN high before the clock starts");
    hold(4, "with EN high and the clock stopped");
    running = 1'b1;
    repeat (40) @(posedge clk);
    #20;

    $display("reset_checks = %0d", reset_checks);
    $display("unknown_outputs = %0d", unknown_outputs);
    $finish;
  end

endmodule
