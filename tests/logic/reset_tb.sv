// =============================================================================
// reset_tb.sv                     Outputs and registers after reset
// =============================================================================

`timescale 1ns / 1ps

module reset_tb;

  logic       ref_clk = 1'b0;
  logic       fb_div4 = 1'b0;
  logic       rst_n;
  logic       in_window = 1'b0;
  logic [4:0] reg_address = 5'd0;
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

  int unknown  = 0;
  int failures = 0;

  rotor_ctrl dut (.*);

  // ---------------------------------------------------------------------------
  // Checks
  // ---------------------------------------------------------------------------

  task automatic known(input string name, input logic [7:0] value, input int width);
    for (int i = 0; i < width; i++) begin
      if ($isunknown(value[i])) begin
        unknown++;
        $display("unknown output %s[%0d] at %0t", name, i, $time);
      end
    end
  endtask

  task automatic outputs_known(input string when);
    $display("checking outputs %s", when);
    known("reg_read_data", reg_read_data, 8);
    known("band", {4'd0, band}, 4);
    known("icode", {4'd0, icode}, 4);
    known("preset", {7'd0, preset}, 1);
    known("hold", {7'd0, hold}, 1);
    known("mod", {6'd0, mod}, 2);
    known("pd", {7'd0, pd}, 1);
    known("bypass", {7'd0, bypass}, 1);
    known("lock", {7'd0, lock}, 1);
    known("loss_of_lock", {7'd0, loss_of_lock}, 1);
    known("cal_fail", {7'd0, cal_fail}, 1);
  endtask

  task automatic expect_value(input string name, input logic [7:0] value, input logic [7:0] wanted);
    if (value !== wanted) begin
      failures++;
      $display("reset value %s = %h, expected %h", name, value, wanted);
    end
  endtask

  task automatic reset_values();
    expect_value("pd", {7'd0, pd}, 8'd1);
    expect_value("preset", {7'd0, preset}, 8'd1);
    expect_value("hold", {7'd0, hold}, 8'd1);
    expect_value("icode", {4'd0, icode}, 8'd0);
    expect_value("lock", {7'd0, lock}, 8'd0);
    expect_value("loss_of_lock", {7'd0, loss_of_lock}, 8'd0);
    expect_value("cal_fail", {7'd0, cal_fail}, 8'd0);
    expect_value("bypass", {7'd0, bypass}, 8'd0);
  endtask

  task automatic fb_edge();
    #4 fb_div4 = 1'b1;
    #4 fb_div4 = 1'b0;
  endtask

  task automatic read_register(input logic [4:0] address, input logic [7:0] wanted);
    reg_address = address;
    #1;
    known("reg_read_data", reg_read_data, 8);
    expect_value($sformatf("register %h", address), reg_read_data, wanted);
  endtask

  // ---------------------------------------------------------------------------
  // Sequence
  // ---------------------------------------------------------------------------

  initial begin
    // reset with both clocks stopped, from X so that the flops see an edge
    rst_n = 1'b0;
    #20;
    outputs_known("in reset, clocks stopped");
    reset_values();

    // released, reference running, no fb_div4 in power-down
    #2 rst_n = 1'b1;
    repeat (40) begin
      #4 ref_clk = 1'b1;
      #4 ref_clk = 1'b0;
    end
    outputs_known("after 40 reference cycles");
    reset_values();

    read_register(5'h00, 8'h01);
    read_register(5'h01, 8'h00);
    read_register(5'h02, 8'h00);
    read_register(5'h03, 8'h00);
    for (int i = 0; i < 16; i++)
      read_register(5'h10 + 5'(i), {4'd0, rotor_pkg::PUMP_TABLE[4*i +: 4]});

    // fb_div4 domain, released on its second edge and reset with no clock
    expect_value("fb_div4 reset, no edge", {7'd0, dut.fb_rst_n}, 8'd0);
    fb_edge();
    expect_value("fb_div4 reset, one edge", {7'd0, dut.fb_rst_n}, 8'd0);
    expect_value("fb_div4 count, one edge", {4'd0, dut.u_fb_sync.d}, 8'd0);
    fb_edge();
    expect_value("fb_div4 reset, two edges", {7'd0, dut.fb_rst_n}, 8'd1);
    fb_edge();
    expect_value("fb_div4 count, three edges", {4'd0, dut.u_fb_sync.d}, 8'd1);
    outputs_known("after the fb_div4 release");
    reset_values();

    #2 rst_n = 1'b0;
    #1;
    expect_value("fb_div4 reset, asserted", {7'd0, dut.fb_rst_n}, 8'd0);
    expect_value("fb_div4 count, asserted", {4'd0, dut.u_fb_sync.d}, 8'd0);

    $display("unknown_outputs = %0d", unknown);
    $display("reset_failures = %0d", failures);
    $finish;
  end

endmodule
