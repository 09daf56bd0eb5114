// Reset test of the control logic: no output bit may stay unknown.
`timescale 1ns / 1ps

module sasir_ctrl_reset;

  logic clk_ref = 1'b0;
  logic en = 1'b0;
  logic clkok = 1'b0;
  wire  phi1, phi2, e1, e2, e3, ready;

  // The window and lock pair sit inside the window and in lock.
  sasir_ctrl dut (
      .clk_ref(clk_ref), .en(en), .clkok(clkok), .up(1'b0), .dn(1'b0), .more(1'b0), .less(1'b0),
      .phi1(phi1), .phi2(phi2), .e1(e1), .e2(e2), .e3(e3), .ready(ready)
  );

  always #15.625 clk_ref = ~clk_ref;

  int unknown_outputs = 0;

  task automatic count(input string when);
    logic [5:0] outputs;
    string names[6] = '{"phi1", "phi2", "e1", "e2", "e3", "ready"};
    outputs = {phi1, phi2, e1, e2, e3, ready};
    for (int i = 0; i < 6; i++) begin
      if (outputs[5-i] !== 1'b0 && outputs[5-i] !== 1'b1) begin
        unknown_outputs++;
        $display("unknown %s (%b) %s", names[i], outputs[5-i], when);
      end
    end
  endtask

  // Samples the outputs while a reset is held and at cycles after its release.
  task automatic release_and_count(input string what);
    int cycles[5] = '{1, 2, 4, 64, 1024};
    int done = 0;
    count({what, " held"});
    @(negedge clk_ref);
    if (what == "en low") en = 1'b1;
    else clkok = 1'b1;
    foreach (cycles[i]) begin
      repeat (cycles[i] - done) @(negedge clk_ref);
      done = cycles[i];
      count($sformatf("%0d cycles after %s", done, what));
    end
  endtask

  initial begin
    // from power-up with en low
    clkok = 1'b1;
    repeat (8) @(negedge clk_ref);
    release_and_count("en low");

    // clkok alone, with the phases running
    clkok = 1'b0;
    repeat (8) @(negedge clk_ref);
    release_and_count("clkok low");

    // en again, from a running state
    en = 1'b0;
    repeat (8) @(negedge clk_ref);
    release_and_count("en low");

    $display("unknown_outputs = %0d", unknown_outputs);
    $finish;
  end

endmodule
