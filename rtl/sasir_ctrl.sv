// Control logic of the tuning loop: two-phase clock, coarse-code search and ready.
`timescale 1ns / 1ps

module sasir_ctrl (
    input  logic clk_ref,  // 32 MHz reference
    input  logic en,       // asynchronous enable, high active
    input  logic clkok,    // clock-presence flag from the analog detector
    input  logic up,       // vtune above its upper window threshold
    input  logic dn,       // vtune below its lower window threshold
    input  logic more,     // A above H: the replica asks for more conductance
    input  logic less,     // A below H: the replica asks for less conductance
    output logic phi1,
    output logic phi2,
    output logic e1,       // gate-bus enables, thermometer coded
    output logic e2,
    output logic e3,
    output logic ready
);

  localparam int DECIDE_CYCLES = 256;
  localparam int HOLD_CYCLES = 768;
  localparam int QUIET_CYCLES = 32;  // 1 us without more or less counts as lock

  // RESET SYNCHRONISERS
  // The phase generator is reset by en alone. The detector is retriggered by
  // the phases, so holding them in reset while the clock is reported missing
  // would never let the detector see the clock return.
  logic [1:0] en_sync;
  logic       rst_phase_n;

  always_ff @(posedge clk_ref or negedge en) begin
    if (!en) en_sync <= 2'b00;
    else en_sync <= {en_sync[0], 1'b1};
  end
  assign rst_phase_n = en_sync[1];

  logic       run_async_n;
  logic [1:0] run_sync;
  logic       rst_search_n;

  assign run_async_n = en & clkok;

  always_ff @(posedge clk_ref or negedge run_async_n) begin
    if (!run_async_n) run_sync <= 2'b00;
    else run_sync <= {run_sync[0], 1'b1};
  end
  assign rst_search_n = run_sync[1];

  // TWO-PHASE CLOCK
  logic [1:0] phase;

  always_ff @(posedge clk_ref or negedge rst_phase_n) begin
    if (!rst_phase_n) begin
      phase <= 2'd3;
      phi1  <= 1'b0;
      phi2  <= 1'b0;
    end else begin
      phase <= phase + 2'd1;
      phi1  <= (phase == 2'd3);
      phi2  <= (phase == 2'd1);
    end
  end

  // WINDOW AND LOCK SAMPLING
  logic [1:0] up_sync, dn_sync, more_sync, less_sync;
  logic       step_up, step_down, locked;

  always_ff @(posedge clk_ref or negedge rst_search_n) begin
    if (!rst_search_n) begin
      up_sync   <= 2'b00;
      dn_sync   <= 2'b00;
      more_sync <= 2'b00;
      less_sync <= 2'b00;
    end else begin
      up_sync   <= {up_sync[0], up};
      dn_sync   <= {dn_sync[0], dn};
      more_sync <= {more_sync[0], more};
      less_sync <= {less_sync[0], less};
    end
  end

  // LOCK FILTER
  // A comparator counts as released only after it has stayed low for
  // QUIET_CYCLES. One that toggles with clock or supply ripple near its
  // threshold then neither lets a step through nor makes ready flicker.
  logic [4:0] more_quiet_count, less_quiet_count;
  logic       more_quiet, less_quiet;

  always_ff @(posedge clk_ref or negedge rst_search_n) begin
    if (!rst_search_n) begin
      more_quiet_count <= '0;
      less_quiet_count <= '0;
    end else begin
      if (more_sync[1]) more_quiet_count <= '0;
      else if (!more_quiet) more_quiet_count <= more_quiet_count + 5'd1;

      if (less_sync[1]) less_quiet_count <= '0;
      else if (!less_quiet) less_quiet_count <= less_quiet_count + 5'd1;
    end
  end

  assign more_quiet = (more_quiet_count == 5'(QUIET_CYCLES - 1));
  assign less_quiet = (less_quiet_count == 5'(QUIET_CYCLES - 1));

  // A step is taken only where the loop agrees with the window, so a read
  // made while vtune is still slewing never steps the code the wrong way.
  assign locked    = more_quiet && less_quiet;
  assign step_up   = up_sync[1] && !dn_sync[1] && less_quiet;
  assign step_down = dn_sync[1] && !up_sync[1] && more_quiet;

  // COARSE-CODE SEARCH
  logic [7:0] decide_count;
  logic [9:0] held_count;
  logic [1:0] code;

  always_ff @(posedge clk_ref or negedge rst_search_n) begin
    if (!rst_search_n) begin
      decide_count <= '0;
      held_count   <= '0;
      code         <= 2'd2;
      ready        <= 1'b0;
    end else begin
      decide_count <= decide_count + 8'd1;

      if (decide_count == 8'(DECIDE_CYCLES - 1) && step_up && code != 2'd3) begin
        code       <= code + 2'd1;
        held_count <= '0;
        ready      <= 1'b0;
      end else if (decide_count == 8'(DECIDE_CYCLES - 1) && step_down && code != 2'd0) begin
        code       <= code - 2'd1;
        held_count <= '0;
        ready      <= 1'b0;
      end else if (held_count != 10'(HOLD_CYCLES - 1)) begin
        held_count <= held_count + 10'd1;
        ready      <= 1'b0;
      end else begin
        ready <= locked;
      end
    end
  end

  assign e1 = (code != 2'd0);
  assign e2 = code[1];
  assign e3 = (code == 2'd3);

endmodule
