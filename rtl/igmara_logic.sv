// igmara_logic: the Igmara read DQ slice's logic (top).
//
// Clocks: clk, 125 MHz, from the controller: everything but the word entry runs on it. wclk, 250 MHz, comes with
// demux12's word (a divided copy of the forwarded strobe) and clocks only rx_gearbox's capture and the write side of
// its FIFO; the crossing into clk is that FIFO's (Gray pointers through two flip-flops). rst_n resets everything
// asynchronously; each clock domain releases it through two flip-flops of its own.
// Data path: word[7:0] -> rx_gearbox (16 bits a clk cycle, bit slip) -> prbs7_check and train_seq.
// Control: the APB register block (reg_block) holds every code; train_seq (with offset_cal and eye_search) writes
// the codes while it trains. Every code output comes straight from a flip-flop.
// pat_sel asks the DRAM side for the pattern that it sends on DQ: 0 PRBS7 (x^7 + x^6 + 1), 1 the alignment word
// 0x00FF (16 bits, the first eight in time 1, sent again and again), 2 and 3 reserved (PRBS7). The controller's
// command layer, outside this slice, turns it into the DRAM's commands; the logic bench's DRAM follows it.
module igmara_logic (
    input  logic        clk,
    input  logic        rst_n,
    input  logic [7:0]  word,
    input  logic        wclk,
    // APB register bus
    input  logic        psel,
    input  logic        penable,
    input  logic        pwrite,
    input  logic [11:0] paddr,
    input  logic [31:0] pwdata,
    output logic [31:0] prdata,
    output logic        pready,
    output logic        pslverr,
    // codes to the analog slice
    output logic [5:0]  vref_code,
    output logic [5:0]  dly_code,
    output logic [2:0]  dfe_code,
    output logic [4:0]  trim0,
    output logic [4:0]  trim1,
    output logic [4:0]  trim2,
    output logic [4:0]  trim3,
    output logic        cal,
    output logic        odt_en,
    // pattern request to the DRAM side
    output logic [1:0]  pat_sel
);
    logic [15:0] rx_data, rx_raw;
    logic        rx_valid, rx_ovf;
    logic [3:0]  slip;

    logic        locked, err_valid;
    logic        err_any;
    logic [23:0] err_cnt, word_cnt;
    logic        t_resync, t_clr, r_resync, r_clr;

    logic        start;
    logic [3:0]  en;
    logic [7:0]  settle_v, settle_d, settle_p, pt_words;
    logic [15:0] chk_words;
    logic [4:0]  tmo_cal, tmo_eye, tmo_align, tmo_check;

    logic        t_cal;
    logic [4:0]  t_trim0, t_trim1, t_trim2, t_trim3;
    logic [5:0]  t_vref, t_dly;
    logic [3:0]  t_slip;
    logic [1:0]  t_pat;
    logic        we_trim, we_vd, we_slip, we_pat, restore;
    logic        map_we, map_ok, map_multi;
    logic [5:0]  map_col, map_lo, map_hi, map_rd_col, map_rd_lo, map_rd_hi;
    logic        busy, done, fail, timeout;
    logic [2:0]  tmo_step, step;
    logic [3:0]  step_done, step_fail, cal_fail;
    logic        map_rd_ok, eye_small, aborted, t_abort;
    logic [6:0]  min_w, min_h;
    logic        flush_en, t_flush, r_flush, fifo_busy;

    // rst_n is asynchronous: it resets every flip-flop at once, and its release reaches the clk domain through two
    // flip-flops (rst_clk_n; rx_gearbox releases its own wclk and clk sides through synchronisers of its own), so
    // that no clk flip-flop leaves reset on a release that comes close to a clk edge.
    logic rst_clk_q, rst_clk_n;
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            rst_clk_q <= 1'b0;
            rst_clk_n <= 1'b0;
        end else begin
            rst_clk_q <= 1'b1;
            rst_clk_n <= rst_clk_q;
        end
    end

    rx_gearbox u_gearbox (
        .wclk(wclk), .clk(clk), .rst_n(rst_n), .word_in(word), .slip(slip), .flush(t_flush || r_flush), .flushing(fifo_busy),
        .data(rx_data), .data_raw(rx_raw), .valid(rx_valid), .overflow(rx_ovf)
    );

    prbs7_check u_prbs (
        .clk(clk), .rst_n(rst_clk_n), .din(rx_data), .vin(rx_valid), .resync(t_resync || r_resync),
        .clr(t_clr || r_clr), .locked(locked), .err_valid(err_valid),
        .err_any(err_any), .err_cnt(err_cnt), .word_cnt(word_cnt)
    );

    train_seq u_seq (
        .clk(clk), .rst_n(rst_clk_n), .start(start), .en(en), .settle_v(settle_v), .settle_d(settle_d),
        .settle_p(settle_p), .pt_words(pt_words), .chk_words(chk_words), .tmo_cal(tmo_cal), .tmo_eye(tmo_eye),
        .tmo_align(tmo_align), .tmo_check(tmo_check), .abort(t_abort), .min_w(min_w), .min_h(min_h),
        .flush_en(flush_en), .flushing(fifo_busy), .flush(t_flush),
        .din(rx_data), .din_raw(rx_raw), .vin(rx_valid), .locked(locked), .err_valid(err_valid), .err_any(err_any),
        .err_cnt(err_cnt), .resync(t_resync), .clr(t_clr),
        .cal(t_cal), .trim0(t_trim0), .trim1(t_trim1), .trim2(t_trim2), .trim3(t_trim3),
        .vref(t_vref), .dly(t_dly), .slip(t_slip), .pat_sel(t_pat),
        .we_trim(we_trim), .we_vd(we_vd), .we_slip(we_slip), .we_pat(we_pat), .restore(restore),
        .map_we(map_we), .map_col(map_col), .map_lo(map_lo), .map_hi(map_hi), .map_ok(map_ok),
        .map_multi(map_multi), .map_rd_col(map_rd_col), .map_rd_lo(map_rd_lo), .map_rd_hi(map_rd_hi), .map_rd_ok(map_rd_ok),
        .busy(busy), .done(done), .fail(fail), .timeout(timeout), .tmo_step(tmo_step), .step(step),
        .step_done(step_done), .step_fail(step_fail), .cal_fail(cal_fail),
        .eye_small(eye_small), .aborted(aborted)
    );

    wire [27:0] status = {aborted, eye_small, rx_ovf, locked, cal_fail, step_fail, step_done, 1'b0, step, 1'b0, tmo_step,
                          timeout, fail, done, busy};

    reg_block u_regs (
        .clk(clk), .rst_n(rst_clk_n),
        .psel(psel), .penable(penable), .pwrite(pwrite), .paddr(paddr), .pwdata(pwdata),
        .prdata(prdata), .pready(pready), .pslverr(pslverr),
        .busy(busy), .we_trim(we_trim), .we_vd(we_vd), .we_slip(we_slip), .we_pat(we_pat), .restore(restore),
        .t_cal(t_cal), .t_trim0(t_trim0), .t_trim1(t_trim1), .t_trim2(t_trim2), .t_trim3(t_trim3),
        .t_vref(t_vref), .t_dly(t_dly), .t_slip(t_slip), .t_pat(t_pat),
        .status(status), .err_cnt(err_cnt), .word_cnt(word_cnt), .rx_word(rx_data),
        .map_we(map_we), .map_col(map_col), .map_lo(map_lo), .map_hi(map_hi),
        .map_ok(map_ok), .map_multi(map_multi), .map_rd_col(map_rd_col), .map_rd_lo(map_rd_lo),
        .map_rd_hi(map_rd_hi), .map_rd_ok(map_rd_ok),
        .vref_code(vref_code), .dly_code(dly_code), .dfe_code(dfe_code),
        .trim0(trim0), .trim1(trim1), .trim2(trim2), .trim3(trim3), .cal(cal), .odt_en(odt_en),
        .slip(slip), .pat_sel(pat_sel), .start(start), .en(en), .prbs_resync(r_resync), .prbs_clr(r_clr),
        .settle_v(settle_v), .settle_d(settle_d), .settle_p(settle_p), .pt_words(pt_words),
        .chk_words(chk_words), .tmo_cal(tmo_cal), .tmo_eye(tmo_eye), .tmo_align(tmo_align),
        .tmo_check(tmo_check), .min_w(min_w), .min_h(min_h), .flush_en(flush_en), .fifo_flush(r_flush),
        .abort(t_abort)
    );
endmodule
