// train_seq: the read-training sequencer, with a time-out on every step.
//
// Steps, in order, each run when its bit of `en` is set (en[0] cal, en[1] eye, en[2] align, en[3] check):
//  1 cal    offset_cal: the four samplers' trims with cal high. Any sampler failing stops the training.
//  2 eye    eye_search: the Vref x delay raster on PRBS7, the margin map, then the centre. No passing point
//           (noeye), or an eye narrower than min_w or lower than min_h (small), fails the step and stops the
//           training.
//  3 align  word alignment at the trained codes: the DRAM side is asked (pat_sel = 1) for the alignment word
//           ALIGN_WORD, sent repeatedly; after settle_p cycles (and the gearbox's flush after the centre's delay
//           change) every slip 0..15 is scored over AL_WORDS consecutive 16-bit words (the words equal to
//           ALIGN_WORD). The winner is the one slip whose every word matched; none, or more than one, fails the
//           step and stops the training.
//  4 check  PRBS7 again (pat_sel = 0): after settle_p cycles the checker is resynchronised and its counters
//           cleared, it must lock within 16 words, then chk_words words are compared; any wrong bit, or a lost
//           lock, fails the check. The checker goes on counting afterwards (the live error counter).
// The alignment comes after the centre because a PRBS7 checker needs no word boundary but the alignment word needs
// a clean eye; a later delay-code change may move demux12's nibble pairing, so it voids the slip.
// Abort (a pulse from the register block) ends a running training at once, as a time-out does, with aborted set.
// Time-outs: each step has its own limit of 2^tmo_* clk cycles from its start; reaching it aborts the step, sets
// timeout and tmo_step (the step's number above) and ends the training with fail. A step waits for words only
// through the word path, so a missing wclk ends in a time-out, never a hang.
// Codes: while a step runs its codes are copied into the register block every cycle (we_*): trims and cal during
// cal, vref and dly during eye, slip during align, pat_sel during the whole training; the register block copies
// them on the cycle after each we_* falls too (the step's last values, written on the edge that leaves it). Every
// training that ends in a failure or a time-out pulses restore one cycle after busy falls: the register block then
// puts back vref, dly, the trims and the slip as they were at the start, and drops cal and pat_sel to 0.
module train_seq (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        start,
    input  logic [3:0]  en,
    input  logic [7:0]  settle_v,
    input  logic [7:0]  settle_d,
    input  logic [7:0]  settle_p,
    input  logic [7:0]  pt_words,
    input  logic [15:0] chk_words,
    input  logic [4:0]  tmo_cal,
    input  logic [4:0]  tmo_eye,
    input  logic [4:0]  tmo_align,
    input  logic [4:0]  tmo_check,
    input  logic        abort,
    input  logic [6:0]  min_w,
    input  logic [6:0]  min_h,
    input  logic        flush_en,
    input  logic        flushing,
    output logic        flush,
    // word path and checker
    input  logic [15:0] din,
    input  logic [15:0] din_raw,      // the same word unslipped: sampler k's decisions at bits k, k+4, k+8, k+12
    input  logic        vin,
    input  logic        locked,
    input  logic        err_valid,
    input  logic        err_any,      // the err_valid word had a wrong bit (prbs7_check)
    input  logic [23:0] err_cnt,
    output logic        resync,
    output logic        clr,
    // codes
    output logic        cal,
    output logic [4:0]  trim0,
    output logic [4:0]  trim1,
    output logic [4:0]  trim2,
    output logic [4:0]  trim3,
    output logic [5:0]  vref,
    output logic [5:0]  dly,
    output logic [3:0]  slip,
    output logic [1:0]  pat_sel,
    output logic        we_trim,
    output logic        we_vd,
    output logic        we_slip,
    output logic        we_pat,
    output logic        restore,
    // map
    output logic        map_we,
    output logic [5:0]  map_col,
    output logic [5:0]  map_lo,
    output logic [5:0]  map_hi,
    output logic        map_ok,
    output logic        map_multi,
    output logic [5:0]  map_rd_col,
    input  logic [5:0]  map_rd_lo,
    input  logic [5:0]  map_rd_hi,
    input  logic        map_rd_ok,
    // status
    output logic        busy,
    output logic        done,
    output logic        fail,
    output logic        timeout,
    output logic [2:0]  tmo_step,
    output logic [2:0]  step,
    output logic [3:0]  step_done,
    output logic [3:0]  step_fail,
    output logic [3:0]  cal_fail,
    output logic        eye_small,
    output logic        aborted
);
    localparam logic [15:0] ALIGN_WORD = 16'h00FF;   // bits 0..7 (the first eight in time) 1, bits 8..15 0
    localparam logic [3:0]  SLIP_WAIT  = 4'd4;       // cycles from a slip change to a word cut with it
    localparam logic [4:0]  CHK_ACQ    = 5'd16;      // words allowed for the check's lock
    localparam logic [3:0]  AL_WORDS   = 4'd8;       // words scored at each slip

    localparam logic [3:0] S_IDLE = 4'd0, S_CAL = 4'd1, S_EYE = 4'd2, S_AL_WAIT = 4'd3, S_AL_SET = 4'd4,
                           S_AL_CMP = 4'd5, S_CK_WAIT = 4'd6, S_CK_RS = 4'd7, S_CK_ACQ = 4'd8, S_CK_CNT = 4'd9,
                           S_AL_END = 4'd10;

    logic [3:0]  state;
    logic [23:0] tmr;
    logic [7:0]  cnt;
    logic [15:0] wcnt;
    logic        cal_start, eye_start;
    logic        cal_done, eye_done, eye_noeye, eye_small_n, eye_resync;
    logic [3:0]  ascore, win_slip;   // words matched at this slip; the winning slip
    logic [1:0]  nwin;               // slips with every word matched, saturating at 2
    logic [3:0]  cal_fmask;

    // step limit reached
    logic [4:0] tmo_exp;
    always_comb
        case (step)
            3'd1:    tmo_exp = tmo_cal;
            3'd2:    tmo_exp = tmo_eye;
            3'd3:    tmo_exp = tmo_align;
            default: tmo_exp = tmo_check;
        endcase
    wire tmo_hit = busy && (tmo_exp > 5'd23 ? 1'b0 : tmr[tmo_exp[4:0]]) ;
    wire stop    = tmo_hit || (busy && abort);       // the steps' own abort
    // a limit above 2^23 cycles is not a limit the counter can reach: it never fires (the register block
    // accepts only 0..23)

    offset_cal u_cal (
        .clk(clk), .rst_n(rst_n), .start(cal_start), .abort(stop), .din(din_raw), .vin(vin), .settle(settle_v),
        .cal(cal), .trim0(trim0), .trim1(trim1), .trim2(trim2), .trim3(trim3),
        .done(cal_done), .fail_mask(cal_fmask)
    );

    eye_search u_eye (
        .clk(clk), .rst_n(rst_n), .start(eye_start), .abort(stop), .settle_v(settle_v), .settle_d(settle_d),
        .pt_words(pt_words), .min_w(min_w), .min_h(min_h), .flush_en(flush_en), .flushing(flushing),
        .flush(flush), .vin(vin), .locked(locked), .err_valid(err_valid), .err_any(err_any),
        .vref(vref), .dly(dly), .resync(eye_resync), .done(eye_done), .noeye(eye_noeye), .too_small(eye_small_n),
        .map_we(map_we), .map_col(map_col), .map_lo(map_lo), .map_hi(map_hi), .map_ok(map_ok),
        .map_multi(map_multi), .map_rd_col(map_rd_col), .map_rd_lo(map_rd_lo), .map_rd_hi(map_rd_hi),
        .map_rd_ok(map_rd_ok)
    );

    assign busy    = (state != S_IDLE);
    assign we_trim = (state == S_CAL);
    assign we_vd   = (state == S_EYE);
    assign we_slip = (state == S_AL_SET) || (state == S_AL_CMP) || (state == S_AL_END);
    assign we_pat  = busy;
    assign resync  = eye_resync || (state == S_CK_RS);
    assign clr     = (state == S_CK_RS);
    assign cal_fail = cal_fmask;

    // the next step after the one that ends, from the enables
    function automatic logic [3:0] next_after(input logic [2:0] s, input logic [3:1] e);
        if (s < 3'd2 && e[1]) next_after = S_EYE;
        else if (s < 3'd3 && e[2]) next_after = S_AL_WAIT;
        else if (s < 3'd4 && e[3]) next_after = S_CK_WAIT;
        else next_after = S_IDLE;
    endfunction
    function automatic logic [2:0] step_of(input logic [3:0] st);
        case (st)
            S_CAL:                         step_of = 3'd1;
            S_EYE:                         step_of = 3'd2;
            S_AL_WAIT, S_AL_SET, S_AL_CMP,
            S_AL_END:                      step_of = 3'd3;
            S_IDLE:                        step_of = 3'd0;
            default:                       step_of = 3'd4;
        endcase
    endfunction

    logic [3:1] en_q;
    wire  [3:0] nxt = next_after(step, en_q);

    // the check's last word index, chk_words - 1, and chk_words == 0, registered: the word count's compare then
    // starts from flip-flops (an incrementer ahead of it was too slow at the slow corner). chk_words changes only by
    // an APB write, which is refused while training runs, so the one cycle's lag never shows.
    logic [15:0] chk_last;
    logic        chk_none;
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            chk_last <= 16'd0;
            chk_none <= 1'b0;
        end else begin
            chk_last <= chk_words - 16'd1;
            chk_none <= (chk_words == 16'd0);
        end

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            state     <= S_IDLE;
            step      <= 3'd0;
            en_q      <= 3'd0;
            tmr       <= 24'd0;
            cnt       <= 8'd0;
            wcnt      <= 16'd0;
            slip      <= 4'd0;
            pat_sel   <= 2'd0;
            cal_start <= 1'b0;
            eye_start <= 1'b0;
            done      <= 1'b0;
            fail      <= 1'b0;
            timeout   <= 1'b0;
            tmo_step  <= 3'd0;
            step_done <= 4'd0;
            step_fail <= 4'd0;
            restore   <= 1'b0;
            eye_small <= 1'b0;
            aborted   <= 1'b0;
            ascore    <= 4'd0;
            win_slip  <= 4'd0;
            nwin      <= 2'd0;
        end else begin
            cal_start <= 1'b0;
            eye_start <= 1'b0;
            restore   <= 1'b0;
            if (busy) tmr <= tmr + 24'd1;
            if (tmo_hit) begin
                timeout  <= 1'b1;
                tmo_step <= step;
                fail     <= 1'b1;
                done     <= 1'b1;
                restore  <= 1'b1;
                pat_sel  <= 2'd0;
                state    <= S_IDLE;
                step     <= 3'd0;
            end else if (busy && abort) begin
                aborted  <= 1'b1;
                fail     <= 1'b1;
                done     <= 1'b1;
                restore  <= 1'b1;
                pat_sel  <= 2'd0;
                state    <= S_IDLE;
                step     <= 3'd0;
            end else case (state)
                S_IDLE: if (start) begin
                    en_q      <= en[3:1];
                    done      <= 1'b0;
                    fail      <= 1'b0;
                    timeout   <= 1'b0;
                    tmo_step  <= 3'd0;
                    step_done <= 4'd0;
                    step_fail <= 4'd0;
                    eye_small <= 1'b0;
                    aborted   <= 1'b0;
                    pat_sel   <= 2'd0;
                    tmr       <= 24'd0;
                    if (en[0]) begin
                        state     <= S_CAL;
                        step      <= 3'd1;
                        cal_start <= 1'b1;
                    end else begin
                        state <= next_after(3'd1, en[3:1]);
                        step  <= step_of(next_after(3'd1, en[3:1]));
                        eye_start <= en[1];
                        cnt   <= settle_p;
                        if (en[3:1] == 3'd0) done <= 1'b1;
                    end
                end
                S_CAL: if (cal_done) begin
                    step_done[0] <= 1'b1;
                    tmr          <= 24'd0;
                    if (cal_fmask != 4'd0) begin
                        step_fail[0] <= 1'b1;
                        fail         <= 1'b1;
                        done         <= 1'b1;
                        restore      <= 1'b1;
                        state        <= S_IDLE;
                        step         <= 3'd0;
                    end else begin
                        state     <= nxt;
                        step      <= step_of(nxt);
                        eye_start <= (nxt == S_EYE);
                        cnt       <= settle_p;
                        if (nxt == S_IDLE) done <= 1'b1;
                    end
                end
                S_EYE: if (eye_done) begin
                    step_done[1] <= 1'b1;
                    tmr          <= 24'd0;
                    if (eye_noeye || eye_small_n) begin
                        step_fail[1] <= 1'b1;
                        eye_small    <= eye_small_n;
                        fail         <= 1'b1;
                        done         <= 1'b1;
                        restore      <= 1'b1;
                        state        <= S_IDLE;
                        step         <= 3'd0;
                    end else begin
                        state <= nxt;
                        step  <= step_of(nxt);
                        cnt   <= settle_p;
                        if (nxt == S_IDLE) done <= 1'b1;
                    end
                end
                S_AL_WAIT: begin
                    pat_sel <= 2'd1;
                    if (cnt != 8'd0) cnt <= cnt - 8'd1;
                    else if (!flushing) begin
                        slip  <= 4'd0;
                        nwin  <= 2'd0;
                        cnt   <= {4'd0, SLIP_WAIT};
                        state <= S_AL_SET;
                    end
                end
                S_AL_SET:
                    if (cnt != 8'd0) cnt <= cnt - 8'd1;
                    else begin
                        ascore <= 4'd0;
                        wcnt   <= 16'd0;
                        state  <= S_AL_CMP;
                    end
                S_AL_CMP: if (vin) begin
                    // score this slip over AL_WORDS words; the last word decides with its own match
                    if (wcnt[3:0] != AL_WORDS - 4'd1) begin
                        wcnt <= wcnt + 16'd1;
                        if (din == ALIGN_WORD) ascore <= ascore + 4'd1;
                    end else begin
                        if (ascore == AL_WORDS - 4'd1 && din == ALIGN_WORD) begin
                            if (!nwin[1]) nwin <= nwin + 2'd1;
                            win_slip <= slip;
                        end
                        if (slip != 4'd15) begin
                            slip  <= slip + 4'd1;
                            cnt   <= {4'd0, SLIP_WAIT};
                            state <= S_AL_SET;
                        end else state <= S_AL_END;
                    end
                end
                S_AL_END:
                    // a unique winner: its slip is kept
                    if (nwin == 2'd1) begin
                        slip         <= win_slip;
                        step_done[2] <= 1'b1;
                        pat_sel      <= 2'd0;
                        tmr          <= 24'd0;
                        state        <= nxt;
                        step         <= step_of(nxt);
                        cnt          <= settle_p;
                        if (nxt == S_IDLE) done <= 1'b1;
                    end else begin
                        step_done[2] <= 1'b1;
                        step_fail[2] <= 1'b1;
                        pat_sel      <= 2'd0;
                        fail         <= 1'b1;
                        done         <= 1'b1;
                        restore      <= 1'b1;
                        state        <= S_IDLE;
                        step         <= 3'd0;
                    end
                S_CK_WAIT: begin
                    pat_sel <= 2'd0;
                    if (cnt != 8'd0) cnt <= cnt - 8'd1;
                    else state <= S_CK_RS;
                end
                S_CK_RS: begin
                    wcnt  <= 16'd0;
                    state <= S_CK_ACQ;
                end
                S_CK_ACQ:
                    if (locked) begin
                        wcnt  <= 16'd0;
                        state <= S_CK_CNT;
                    end else if (vin) begin
                        if (wcnt == {11'd0, CHK_ACQ} - 16'd1) begin
                            step_done[3] <= 1'b1;
                            step_fail[3] <= 1'b1;
                            fail         <= 1'b1;
                            done         <= 1'b1;
                            restore      <= 1'b1;
                            state        <= S_IDLE;
                            step         <= 3'd0;
                        end else wcnt <= wcnt + 16'd1;
                    end
                S_CK_CNT:
                    // wcnt + 1 >= chk_words (wcnt never passes chk_words - 1)
                    if (!locked || (err_valid && (chk_none || wcnt >= chk_last))) begin
                        step_done[3] <= 1'b1;
                        // err_cnt takes a word's count one cycle after its err_valid: the last word's is err_any
                        if (!locked || err_cnt != 24'd0 || err_any) begin
                            step_fail[3] <= 1'b1;
                            fail         <= 1'b1;
                            restore      <= 1'b1;
                        end
                        done  <= 1'b1;
                        state <= S_IDLE;
                        step  <= 3'd0;
                    end else if (err_valid) wcnt <= wcnt + 16'd1;
                default: state <= S_IDLE;
            endcase
        end
endmodule
