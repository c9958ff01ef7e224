// =============================================================================
// write_timing_tb.sv              Edges from a register write to its effect
// =============================================================================

`timescale 1ns / 1ps

module write_timing_tb;

  import rotor_pkg::*;

  logic       ref_clk = 1'b0;
  logic       fb_div4 = 1'b0;
  logic       rst_n = 1'b0;
  logic       in_window = 1'b0;
  logic [4:0] reg_address = ADDR_STATUS;
  logic       reg_write = 1'b0;
  logic [7:0] reg_write_data = 8'd0;

  logic [7:0] reg_read_data;
  logic [3:0] band;
  logic [3:0] icode;
  logic       preset;
  logic       hold;
  logic [1:0] mod;
  logic       pd;
  logic       bypass;
  logic       lock;
  logic       loss_of_lock;
  logic       cal_fail;

  int edges = 0;
  logic ref_on = 1'b1;

  rotor_ctrl dut (.*);

  always #4 ref_clk = ref_on ? ~ref_clk : ref_clk;

  // fb_div4 at its locked rate, so the watchdog stays quiet
  always #16 fb_div4 = ~fb_div4;

  // ---------------------------------------------------------------------------
  // Writes and waits
  // ---------------------------------------------------------------------------

  // A write is presented after a falling edge and taken on the next rising
  // edge, which is edge 0 of the lines printed below.
  task automatic write(input logic [4:0] address, input logic [7:0] data);
    @(negedge ref_clk);
    reg_address    = address;
    reg_write      = 1'b1;
    reg_write_data = data;
    @(posedge ref_clk);
    edges = 0;
    #1;
    reg_write   = 1'b0;
    reg_address = ADDR_STATUS;
  endtask

  task automatic wait_state(input string name, input state_t target, input int limit);
    while (dut.state != target && edges < limit) begin
      @(posedge ref_clk);
      edges++;
      #1;
    end
    $display("EDGE %s %0d", name, dut.state == target ? edges : -1);
  endtask

  task automatic wait_mod(input string name, input logic [1:0] target, input int limit);
    while (mod != target && edges < limit) begin
      @(posedge ref_clk);
      edges++;
      #1;
    end
    $display("EDGE %s %0d", name, mod == target ? edges : -1);
  endtask

  // ---------------------------------------------------------------------------
  // Sequence
  // ---------------------------------------------------------------------------

  initial begin
    #20 rst_n = 1'b1;

    // release at rate 3
    write(ADDR_CTRL, 8'h0C);
    $display("EDGE release_pd %0d", pd == 1'b0 ? edges : -1);
    wait_state("release_startup", STARTUP, 8);
    wait_state("release_coarse", COARSE, 400);

    // bypass alone, with the other fields repeated
    write(ADDR_CTRL, 8'h0E);
    $display("EDGE bypass %0d", bypass == 1'b1 ? edges : -1);
    @(posedge ref_clk);
    #1;
    $display("FLAG bypass_no_restart %0d", dut.state == COARSE);

    // override on band 5 at rate 2, then a rate change while the pump runs
    write(ADDR_BAND_OVERRIDE, 8'h05);
    @(posedge ref_clk);
    #1;
    $display("FLAG override_stored %0d", dut.state == COARSE);
    write(ADDR_CTRL, 8'h18);
    wait_state("override_startup", STARTUP, 8);
    wait_state("override_acquire", ACQUIRE, 400);
    $display("FLAG override_released %0d", preset == 1'b0);
    write(ADDR_CTRL, 8'h14);
    wait_state("rate_startup", STARTUP, 8);
    wait_mod("rate_mod", 2'(MODULUS[6 * 1 +: 6] / 6'd4 - 6'd5), 8);

    // reference held for 200 ns trips the watchdog, then a status write
    // clears the sticky loss_of_lock
    @(negedge ref_clk);
    ref_on = 1'b0;
    #200 ref_on = 1'b1;
    edges = 0;
    while (!reg_read_data[1] && edges < 16) begin
      @(posedge ref_clk);
      edges++;
      #1;
    end
    $display("FLAG loss_set %0d", reg_read_data[1]);
    repeat (4) @(posedge ref_clk);
    write(ADDR_STATUS, 8'h00);
    $display("EDGE status_clear %0d", reg_read_data[1] == 1'b0 ? edges : -1);

    // power-down
    write(ADDR_CTRL, 8'h15);
    $display("EDGE power_down_pd %0d", pd == 1'b1 ? edges : -1);
    wait_state("power_down_state", POWER_DOWN, 8);
    $finish;
  end

endmodule
