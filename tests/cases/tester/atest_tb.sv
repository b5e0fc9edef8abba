// ============================================================================
// atest_tb.sv    replays the ATEST readings of a tester procedure on the RTL
// ============================================================================

`timescale 1ns / 1ps

module atest_tb;

    logic        clk = 1'b0, rst_n = 1'b0, we = 1'b0, refresh = 1'b0;
    logic        test = 1'b0, test_cmp = 1'b0, comp;
    logic [10:0] code = '0;
    logic [1:0]  addr = '0;
    logic [3:0]  trim_force = '0;
    logic [43:0] dac;
    logic [3:0]  flt, term, rst_x, rst_y, sel, trim_half;
    logic [15:0] trim;
    logic        track, strobe, atest_en, done, cal_fail, comp_out;

    always #125 clk = !clk;

    padtrim_logic #(.CHANNELS(4)) dut (.*);
    channel_model #(.CHANNELS(4)) model (.dac, .flt, .term, .trim, .trim_half, .rst_x, .sel, .track, .strobe,
                                         .comp);

    int  change_file, read_file, cycle, value, first, last;
    int  edges = 0;
    bit  reads_over = 1'b0;
    logic [8*16-1:0] pin;

    always @(posedge clk) if (rst_n) edges <= edges + 1;

    task automatic apply(input logic [8*16-1:0] name, input int level);
        case (name)
            "TEST":       test       = level[0];
            "TEST_CMP":   test_cmp   = level[0];
            "ADDR":       addr       = level[1:0];
            "TRIM_FORCE": trim_force = level[3:0];
            "CODE":       code       = level[10:0];
            "WE":         we         = level[0];
            "REFRESH":    refresh    = level[0];
            default:      $fatal(1, "unknown pin %0s", name);
        endcase
    endtask

    // Changes for cycle 0 go in before the reset is released; others at the
    // falling edge before their rising edge
    initial begin
        for (int c = 0; c < 4; c++) model.balance[c] = 7.5;
        change_file = $fopen("changes.txt", "r");
        read_file   = $fopen("reads.txt", "r");
        if (change_file == 0 || read_file == 0) $fatal(1, "no procedure files");

        while ($fscanf(change_file, "%d %s %d\n", cycle, pin, value) == 3) begin
            if (cycle > 0) begin
                while (edges < cycle - 1) @(posedge clk);
                @(negedge clk);
            end
            apply(pin, value);
        end
        wait (reads_over);
        $finish;
    end

    initial begin
        #(250 * 3 + 60);
        rst_n = 1'b1;
    end

    // The test channel's plates, trim, resets, bus and half-step plate at
    // every falling edge of a reading
    initial begin
        #1;
        while ($fscanf(read_file, "%d %d\n", first, last) == 2) begin
            for (int at = first; at <= last; at++) begin
                while (edges < at) @(posedge clk);
                @(negedge clk);
                $display("hold %0d %0d %0d %0d %0d %0d %0d %0d %0d", first, at, dac[addr*11 +: 11],
                         trim[addr*4 +: 4], rst_x[addr] | rst_y[addr], sel[addr], atest_en, test_cmp,
                         trim_half[addr]);
            end
        end
        reads_over = 1'b1;
    end

endmodule
