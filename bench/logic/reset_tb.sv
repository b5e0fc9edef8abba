// ============================================================================
// reset_tb.sv    unknown outputs after reset, RTL or gate netlist
// ============================================================================

`timescale 1ns / 1ps

module reset_tb;

    parameter int CHANNELS = 4;

    logic                   clk = 1'b0;
    logic                   rst_n = 1'b0;
    logic [10:0]            code = '0;
    logic [1:0]             addr = '0;
    logic                   we = 1'b0;
    logic                   refresh = 1'b0;
    logic                   test = 1'b0;
    logic                   test_cmp = 1'b0;
    logic [3:0]             trim_force = '0;
    logic                   comp = 1'b0;
    logic [CHANNELS*11-1:0] dac;
    logic [CHANNELS-1:0]    flt, term, rst_x, rst_y, sel, trim_half;
    logic [CHANNELS*4-1:0]  trim;
    logic                   track, strobe, atest_en, done, cal_fail, comp_out;

    always #125 clk = !clk;

`ifdef GATES
    padtrim_logic dut (.*);
`else
    padtrim_logic #(.CHANNELS(CHANNELS)) dut (.*);
`endif

    function automatic int unknown_bits();
        logic [CHANNELS*21+6-1:0] outputs;
        int count;
        count   = 0;
        outputs = {dac, flt, term, trim, trim_half, rst_x, rst_y, sel, track, strobe, atest_en, done, cal_fail, comp_out};
        foreach (outputs[i])
            if (outputs[i] !== 1'b0 && outputs[i] !== 1'b1) count++;
        return count;
    endfunction

    // Outputs are read twice with reset held and twice after its release
    int unknown = 0;

    initial begin
        repeat (3) @(posedge clk);
        #10 unknown += unknown_bits();
        @(negedge clk) unknown += unknown_bits();
        #60 rst_n = 1'b1;
        repeat (4) @(posedge clk);
        #10 unknown += unknown_bits();
        @(negedge clk) unknown += unknown_bits();
        $display("unknown_outputs = %0d", unknown);
        $finish;
    end

endmodule
