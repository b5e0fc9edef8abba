// ============================================================================
// padtrim_logic.sv    trim search, channel slices and test mode
// ============================================================================

module padtrim_logic #(
    parameter int CHANNELS = 4
) (
    input  logic                    clk,
    input  logic                    rst_n,

    input  logic [10:0]             code,
    input  logic [1:0]              addr,
    input  logic                    we,
    input  logic                    refresh,
    input  logic                    test,
    input  logic                    test_cmp,
    input  logic [3:0]              trim_force,
    input  logic                    comp,

    output logic [CHANNELS*11-1:0]  dac,
    output logic [CHANNELS-1:0]     flt,
    output logic [CHANNELS-1:0]     term,
    output logic [CHANNELS*4-1:0]   trim,
    output logic [CHANNELS-1:0]     trim_half,
    output logic [CHANNELS-1:0]     rst_x,
    output logic [CHANNELS-1:0]     rst_y,
    output logic [CHANNELS-1:0]     sel,
    output logic                    track,
    output logic                    strobe,
    output logic                    atest_en,
    output logic                    done,
    output logic                    cal_fail,
    output logic                    comp_out
);

    // ------------------------------------------------------------------------
    // Reset synchroniser
    // ------------------------------------------------------------------------

    logic [1:0] rst_sync;
    logic       rst_n_int;

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) rst_sync <= 2'b00;
        else        rst_sync <= {rst_sync[0], 1'b1};

    assign rst_n_int = rst_sync[1];

    // ------------------------------------------------------------------------
    // Test mode inputs
    // ------------------------------------------------------------------------

    logic       test_q;
    logic       test_cmp_q;
    logic [1:0] test_ch;

    always_ff @(posedge clk or negedge rst_n_int)
        if (!rst_n_int) begin
            test_q     <= 1'b0;
            test_cmp_q <= 1'b0;
            test_ch    <= 2'd0;
        end else begin
            test_q     <= test;
            test_cmp_q <= test && test_cmp;
            if (test && !test_q) test_ch <= addr;
        end

    assign atest_en = test_q;

    // ------------------------------------------------------------------------
    // Sequencer states
    // ------------------------------------------------------------------------

    typedef enum logic [1:0] {
        SEQ_IDLE  = 2'd0,
        SEQ_START = 2'd1,
        SEQ_CMP   = 2'd2
    } seq_state_t;

    typedef enum logic [1:0] {
        CH_HOLD   = 2'd0,
        CH_SEQ    = 2'd1,
        CH_RELOAD = 2'd2,
        CH_NORMAL = 2'd3
    } ch_state_t;

    seq_state_t seq_state;
    logic [1:0] seq_ch;
    logic       seq_is_test;
    logic [2:0] phase;          // one-hot: cycle 0, 1, 2 of a polarity
    logic       polarity_n;     // 0: polarity P (A to B), 1: polarity N (B to A)
    logic [3:0] trim_step;
    logic [5:0] votes;
    logic       vote_p;
    logic [1:0] restarts;

    ch_state_t  ch_state  [CHANNELS];
    logic       cal_needed[CHANNELS];

    // ------------------------------------------------------------------------
    // Sequencer decisions
    // ------------------------------------------------------------------------

    // The comparator output is read straight at the rising edge of cycle 0,
    // a quarter cycle after the strobe, when its output latch has settled.
    logic       end_of_polarity;
    logic       vote_now;
    logic       code_done;
    logic       self_test_fail;
    logic       search_end;
    logic       restart_now;
    logic       finish_now;
    logic       release_now;
    logic       step_now;
    logic [5:0] votes_next;
    logic [3:0] final_code;
    logic [3:0] finish_code;
    logic       finish_bad;
    logic       abort;
    logic       grant;
    logic [1:0] grant_ch;
    logic       grant_test;

    assign end_of_polarity = (seq_state == SEQ_CMP) && phase[2];
    assign vote_now        = polarity_n ? comp : !comp;
    assign votes_next      = votes + {5'd0, vote_now};
    assign code_done       = end_of_polarity && polarity_n && !seq_is_test;
    assign self_test_fail  = code_done && (trim_step == 4'd0) && !(vote_p && vote_now);
    assign search_end      = code_done && !self_test_fail
                             && ((!vote_p && !vote_now) || trim_step == 4'd15);
    assign restart_now     = self_test_fail && restarts != 2'd3;
    assign finish_now      = search_end || (self_test_fail && restarts == 2'd3);
    assign step_now        = code_done && !self_test_fail && !search_end;
    assign final_code      = (votes_next[5:1] > 5'd15) ? 4'd15 : votes_next[4:1];
    assign finish_code     = self_test_fail ? 4'd0 : final_code;
    assign finish_bad      = self_test_fail || final_code == 4'd0 || final_code == 4'd15;

    // Test mode stops a calibration; a test run ends when its command drops.
    assign abort       = (seq_state != SEQ_IDLE) && (seq_is_test ? !test_cmp_q : test_q);
    assign release_now = abort || finish_now;

    always_comb begin
        grant      = 1'b0;
        grant_ch   = 2'd0;
        grant_test = 1'b0;
        if (seq_state == SEQ_IDLE) begin
            if (test_q) begin
                if (test_cmp_q && int'(test_ch) < CHANNELS
                    && (ch_state[test_ch] == CH_NORMAL || ch_state[test_ch] == CH_HOLD)) begin
                    grant      = 1'b1;
                    grant_ch   = test_ch;
                    grant_test = 1'b1;
                end
            end else if (!test) begin
                for (int c = CHANNELS - 1; c >= 0; c--)
                    if (cal_needed[c] && ch_state[c] == CH_HOLD) begin
                        grant    = 1'b1;
                        grant_ch = 2'(c);
                    end
            end
        end
    end

    // ------------------------------------------------------------------------
    // Sequencer
    // ------------------------------------------------------------------------

    always_ff @(posedge clk or negedge rst_n_int)
        if (!rst_n_int) begin
            seq_state   <= SEQ_IDLE;
            seq_ch      <= 2'd0;
            seq_is_test <= 1'b0;
            phase       <= 3'b001;
            polarity_n  <= 1'b0;
            trim_step   <= 4'd0;
            votes       <= 6'd0;
            vote_p      <= 1'b0;
            restarts    <= 2'd0;
            comp_out    <= 1'b0;
        end else begin
            if (end_of_polarity)
                comp_out <= comp;

            if (release_now)
                seq_state <= SEQ_IDLE;
            else case (seq_state)
                SEQ_IDLE:
                    if (grant) begin
                        seq_state   <= SEQ_START;
                        seq_ch      <= grant_ch;
                        seq_is_test <= grant_test;
                        restarts    <= 2'd0;
                    end

                SEQ_START: begin
                    seq_state  <= SEQ_CMP;
                    phase      <= 3'b001;
                    polarity_n <= 1'b0;
                    trim_step  <= 4'd0;
                    votes      <= 6'd0;
                end

                SEQ_CMP: begin
                    phase <= {phase[1:0], phase[2]};
                    if (end_of_polarity)
                        polarity_n <= !polarity_n;
                    if (end_of_polarity && !seq_is_test && !polarity_n) begin
                        vote_p <= vote_now;
                        votes  <= votes_next;
                    end
                    if (restart_now) begin
                        seq_state <= SEQ_START;
                        restarts  <= restarts + 2'd1;
                    end
                    if (step_now) begin
                        votes     <= votes_next;
                        trim_step <= trim_step + 4'd1;
                    end
                end

                default: seq_state <= SEQ_IDLE;
            endcase
        end

    // Next-cycle events of the sequencer, for the slice registers
    logic seq_next_start;
    logic seq_next_phase0;
    logic seq_next_trim;

    assign seq_next_start  = (seq_state == SEQ_IDLE) || restart_now;
    assign seq_next_phase0 = (seq_state == SEQ_START) || end_of_polarity;
    assign seq_next_trim   = (seq_state != SEQ_CMP) || (end_of_polarity && polarity_n);

    // The half-step plate joins Y for polarity P only, so the crossings of
    // the two polarities interleave at half a code and the halved vote count
    // rounds. It moves at cycle 0 rise, while X is held by its reset.
    logic seq_next_p;
    logic seq_next_n;

    assign seq_next_p = (seq_state == SEQ_START) || (end_of_polarity && polarity_n);
    assign seq_next_n = end_of_polarity && !polarity_n;

    logic run_test;
    assign run_test = (seq_state == SEQ_IDLE) ? grant_test : seq_is_test;

    // ------------------------------------------------------------------------
    // Half-cycle events
    // ------------------------------------------------------------------------

    // Cycle 0 of a polarity: the X reset opens and the track closes at its
    // falling edge. Cycle 1 fall moves the plates, cycle 2 fall strobes.
    logic seq_cmp_phase0;
    logic cut_n;
    logic plate_b_n;
    logic strobe_n;

    assign seq_cmp_phase0 = (seq_state == SEQ_CMP) && phase[0];

    always_ff @(negedge clk or negedge rst_n_int)
        if (!rst_n_int) begin
            cut_n     <= 1'b0;
            plate_b_n <= 1'b0;
            strobe_n  <= 1'b0;
        end else begin
            cut_n    <= seq_cmp_phase0;
            strobe_n <= (seq_state == SEQ_CMP) && phase[2];
            if (seq_state != SEQ_CMP)
                plate_b_n <= 1'b0;
            else if (phase[1])
                plate_b_n <= !polarity_n;
        end

    assign track  = seq_cmp_phase0 && cut_n;
    assign strobe = strobe_n;

    // ------------------------------------------------------------------------
    // Channel slices
    // ------------------------------------------------------------------------

    logic [CHANNELS-1:0] done_flag;
    logic [CHANNELS-1:0] fail_flag;

    for (genvar c = 0; c < CHANNELS; c++) begin : slice
        logic [10:0] code_q;
        logic [3:0]  trim_q;
        logic [3:0]  trim_out;
        logic [1:0]  reload_step;
        logic        half_q;
        logic        rx_p;
        logic        ry_q;
        logic        sel_q;
        logic        flt_q;
        logic        owned;
        logic        forced;
        logic [3:0]  trim_want;
        logic        want_normal;
        logic        write_hit;
        logic        refresh_hit;
        logic        start_reload;
        ch_state_t   state_next;

        logic        finished;

        assign owned       = (seq_state != SEQ_IDLE) && !release_now && seq_ch == 2'(c);
        assign finished    = finish_now && seq_ch == 2'(c);
        assign forced      = test_q && test_ch == 2'(c);
        assign trim_want   = forced ? trim_force : finished ? finish_code : trim_q;
        assign want_normal = (!cal_needed[c] || finished) || forced;
        assign write_hit   = we && addr == 2'(c);
        assign refresh_hit = refresh && addr == 2'(c);

        always_comb begin
            start_reload = 1'b0;
            state_next   = ch_state[c];
            if (owned || (grant && grant_ch == 2'(c)))
                state_next = CH_SEQ;
            else if (!want_normal)
                state_next = CH_HOLD;
            else case (ch_state[c])
                CH_NORMAL:
                    if (refresh_hit || trim_out != trim_want) begin
                        state_next   = CH_RELOAD;
                        start_reload = 1'b1;
                    end
                CH_RELOAD:
                    if (reload_step == 2'd3) state_next = CH_NORMAL;
                default: begin
                    state_next   = CH_RELOAD;
                    start_reload = 1'b1;
                end
            endcase
        end

        always_ff @(posedge clk or negedge rst_n_int)
            if (!rst_n_int) begin
                ch_state[c]   <= CH_HOLD;
                cal_needed[c] <= 1'b1;
                done_flag[c]  <= 1'b0;
                fail_flag[c]  <= 1'b0;
                code_q        <= 11'd0;
                trim_q        <= 4'd0;
                trim_out      <= 4'd0;
                reload_step   <= 2'd0;
                half_q        <= 1'b0;
                rx_p          <= 1'b1;
                ry_q          <= 1'b1;
                sel_q         <= 1'b0;
                flt_q         <= 1'b0;
            end else begin
                ch_state[c] <= state_next;

                if (write_hit)
                    code_q <= code;

                if (finished) begin
                    cal_needed[c] <= 1'b0;
                    trim_q        <= finish_code;
                    fail_flag[c]  <= finish_bad;
                end

                if (state_next == CH_NORMAL && !cal_needed[c])
                    done_flag[c] <= 1'b1;

                reload_step <= start_reload ? 2'd0 : reload_step + 2'd1;

                // Plates, trim and resets by state
                case (state_next)
                    CH_SEQ: begin
                        flt_q    <= 1'b1;
                        sel_q    <= 1'b1;
                        if (run_test) begin
                            if (seq_next_trim) trim_out <= trim_force;
                        end else if (seq_next_start)
                            trim_out <= 4'd0;
                        else if (step_now)
                            trim_out <= trim_step + 4'd1;
                        if (seq_next_start || seq_next_n)
                            half_q <= 1'b0;
                        else if (seq_next_p)
                            half_q <= 1'b1;
                        rx_p     <= seq_next_start || seq_next_phase0;
                        ry_q     <= seq_next_start;
                    end
                    CH_RELOAD: begin
                        flt_q    <= 1'b0;
                        sel_q    <= forced;
                        if (start_reload) trim_out <= trim_want;
                        half_q   <= 1'b0;
                        rx_p     <= !(!start_reload && reload_step >= 2'd2);
                        ry_q     <= !(!start_reload && reload_step >= 2'd1);
                    end
                    CH_NORMAL: begin
                        flt_q    <= 1'b0;
                        sel_q    <= forced;
                        half_q   <= 1'b0;
                        rx_p     <= 1'b0;
                        ry_q     <= 1'b0;
                    end
                    default: begin
                        flt_q    <= 1'b0;
                        sel_q    <= forced;
                        trim_out <= 4'd0;
                        half_q   <= 1'b0;
                        rx_p     <= 1'b1;
                        ry_q     <= 1'b1;
                    end
                endcase
            end

        // Slice outputs; a code write reaches the plates at the edge that takes it
        logic in_seq;
        logic in_normal;
        assign in_seq    = ch_state[c] == CH_SEQ;
        assign in_normal = ch_state[c] == CH_NORMAL;

        assign dac[c*11 +: 11] = in_seq    ? {5'd0, plate_b_n, {5{!plate_b_n}}}
                               : in_normal ? code_q : 11'd0;
        assign term[c]         = in_seq && !plate_b_n;
        assign flt[c]          = flt_q;
        assign trim[c*4 +: 4]  = trim_out;
        assign trim_half[c]    = half_q;
        assign rst_x[c]        = rx_p && !(in_seq && cut_n);
        assign rst_y[c]        = ry_q;
        assign sel[c]          = sel_q;
    end

    assign done     = &done_flag;
    assign cal_fail = |fail_flag;

endmodule
