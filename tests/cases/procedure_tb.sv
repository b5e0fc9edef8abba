// ============================================================================
// procedure_tb.sv    replays a tester procedure on the RTL and channel model
// ============================================================================

`timescale 1ns / 1ps

module procedure_tb;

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

    int  change_file, read_file, cycle, value, next_read;
    int  edges = 0;
    bit  reads_over = 1'b0;
    real balance, offset;
    logic [8*16-1:0] pin;

    always @(posedge clk) if (rst_n) edges <= edges + 1;

    task automatic apply(input logic [8*16-1:0] name, input int level);
        case (name)
            "TEST":       test       = level[0];
            "TEST_CMP":   test_cmp   = level[0];
            "ADDR":       addr       = level[1:0];
            "TRIM_FORCE": trim_force = level[3:0];
            default:      $fatal(1, "unknown pin %0s", name);
        endcase
    endtask

    // Changes for cycle 0 go in before the reset is released; others at the
    // falling edge before their rising edge
    initial begin
        if (!$value$plusargs("balance=%f", balance)) $fatal(1, "no +balance");
        if (!$value$plusargs("offset=%f", offset)) $fatal(1, "no +offset");
        for (int c = 0; c < 4; c++) model.balance[c] = balance;
        model.offset_mv = offset;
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

    // Reads at the falling edge after their rising edge
    initial begin
        #1;
        while ($fscanf(read_file, "%d\n", next_read) == 1) begin
            while (edges < next_read) @(posedge clk);
            @(negedge clk);
            $display("read %0d %b", next_read, comp_out);
        end
        reads_over = 1'b1;
    end

endmodule
