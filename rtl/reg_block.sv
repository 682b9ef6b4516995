// reg_block: the APB register block and the margin-map storage.
//
// APB transfers take one wait state: the access phase's first cycle (psel, penable and pready low) decodes the
// registered address and computes the read word, the pslverr answer and any write; the edge that ends it loads
// prdata, pslverr and pready (1) into flip-flops, and the transfer completes at the end of the second access cycle.
// So every APB output comes straight from a flip-flop: no path runs from an APB input to prdata, pready or pslverr.
//
// Address map (byte addresses, 32-bit registers; reset values in brackets):
//   0x000 ID       RO  0x49474D41
//   0x004 CTRL     RW  [0] start (write 1: start training; reads 0), [7:4] step enables cal, eye, align, check
//                      (0xF), [8] odt_en (1), [9] cal (0), [11:10] pat_sel (0), [12] PRBS resync (write 1; reads 0)
//                      -> reset 0x000001F0
//   0x008 STATUS   RO  [0] busy, [1] done, [2] fail, [3] timeout, [6:4] timed-out step (1 cal, 2 eye, 3 align,
//                      4 check), [10:8] running step, [15:12] step done (cal, eye, align, check), [19:16] step
//                      fail (same order; eye fail = no eye), [23:20] calibration fail of samplers 0..3, [24] PRBS
//                      checker locked, [25] word FIFO overflow (sticky), [26] the eye step failed on EYEMIN (the
//                      eye smaller than the minimum), [27] the training was aborted (ABORT)             (0)
//   0x00C VREF     RW  [5:0] vref_code (28: about 0.29 VDDQ, the lane's input common mode)
//   0x010 DLY      RW  [5:0] dly_code (0)
//   0x014 DFE      RW  [2:0] dfe_code, the DFE tap code from the budget; training never changes it (0)
//   0x018 TRIM     RW  [4:0] trim0, [12:8] trim1, [20:16] trim2, [28:24] trim3 (16 each: s = 0) -> 0x10101010
//   0x01C SLIP     RW  [3:0] word slip (0)
//   0x020 ERRCNT   RO  [23:0] PRBS7 wrong bits since the last clear, saturating; a write clears it and WORDCNT (0)
//   0x024 WORDCNT  RO  [23:0] 16-bit words compared while locked since the last clear, saturating (0)
//   0x028 SETTLE   RW  [7:0] settle_v, [15:8] settle_d, [23:16] settle_p, clk cycles (16, 52, 64) -> 0x00403410
//                      (settle_d: the Vref ladder's full-scale step, about 370 ns to 1 mV at ss, plus the word path)
//   0x02C POINT    RW  [7:0] words per map point (32), [31:16] words of the final check (1024) -> 0x04000020
//   0x030 TMO      RW  step time-outs as 2^N clk cycles, N in 0..23: [4:0] cal (12), [9:5] eye (19),
//                      [14:10] align (12), [19:15] check (14) -> 0x0007326C
//   0x034 RXWORD   RO  [15:0] the latest 16-bit word from the gearbox (0)
//   0x038 EYEMIN   RW  [6:0] minimum eye width (delay codes of the centre's run), [14:8] minimum eye height (vref
//                      codes of the centre column's run); a smaller eye fails the eye step (1, 1) -> 0x00000101
//   0x03C FIFO     RW  [0] flush the gearbox's FIFO after each delay-code change of the training (1), [1] flush
//                      now (write 1; reads 0) -> 0x00000001
//   0x040 ABORT    W   [0] write 1: abort the running training (reads 0; the one write accepted while training
//                      runs)                                                                             (0)
//   0x100 + 4 d    RO  margin map, delay code d = 0..63: [5:0] lowest and [13:8] highest vref code of the column's
//                      longest passing run, [16] the column has a pass, [17] it has more than one run    (0)
// Errors (pslverr in the access phase, the access has no effect): an unmapped or unaligned address; a write to a read-only
// register (ERRCNT excepted, whose write clears); any write while training runs (ABORT excepted); a map read while training runs
// (the centre uses the map's read port); a TMO field above 23.
// While training runs, the sequencer's we_* copy its codes into VREF/DLY, TRIM and CTRL's cal, SLIP, and CTRL's
// pat_sel, and so does the cycle after each we_* falls (a step's last values, written on the edge that leaves it):
// the code outputs always come straight from these flip-flops. At the start of a training VREF, DLY, TRIM and SLIP
// are saved; restore (a training ended by a failure or a time-out) puts them back and drops cal and pat_sel to 0.
module reg_block (
    input  logic        clk,
    input  logic        rst_n,
    // APB
    input  logic        psel,
    input  logic        penable,
    input  logic        pwrite,
    input  logic [11:0] paddr,
    input  logic [31:0] pwdata,
    output logic [31:0] prdata,
    output logic        pready,
    output logic        pslverr,
    // sequencer
    input  logic        busy,
    input  logic        we_trim,
    input  logic        we_vd,
    input  logic        we_slip,
    input  logic        we_pat,
    input  logic        restore,
    input  logic        t_cal,
    input  logic [4:0]  t_trim0,
    input  logic [4:0]  t_trim1,
    input  logic [4:0]  t_trim2,
    input  logic [4:0]  t_trim3,
    input  logic [5:0]  t_vref,
    input  logic [5:0]  t_dly,
    input  logic [3:0]  t_slip,
    input  logic [1:0]  t_pat,
    input  logic [27:0] status,
    input  logic [23:0] err_cnt,
    input  logic [23:0] word_cnt,
    input  logic [15:0] rx_word,
    // map
    input  logic        map_we,
    input  logic [5:0]  map_col,
    input  logic [5:0]  map_lo,
    input  logic [5:0]  map_hi,
    input  logic        map_ok,
    input  logic        map_multi,
    input  logic [5:0]  map_rd_col,
    output logic [5:0]  map_rd_lo,
    output logic [5:0]  map_rd_hi,
    output logic        map_rd_ok,
    // codes and controls
    output logic [5:0]  vref_code,
    output logic [5:0]  dly_code,
    output logic [2:0]  dfe_code,
    output logic [4:0]  trim0,
    output logic [4:0]  trim1,
    output logic [4:0]  trim2,
    output logic [4:0]  trim3,
    output logic        cal,
    output logic        odt_en,
    output logic [3:0]  slip,
    output logic [1:0]  pat_sel,
    output logic        start,
    output logic [3:0]  en,
    output logic        prbs_resync,
    output logic        prbs_clr,
    output logic [7:0]  settle_v,
    output logic [7:0]  settle_d,
    output logic [7:0]  settle_p,
    output logic [7:0]  pt_words,
    output logic [15:0] chk_words,
    output logic [4:0]  tmo_cal,
    output logic [4:0]  tmo_eye,
    output logic [4:0]  tmo_align,
    output logic [4:0]  tmo_check,
    output logic [6:0]  min_w,
    output logic [6:0]  min_h,
    output logic        flush_en,
    output logic        fifo_flush,
    output logic        abort
);
    localparam logic [9:0] A_ID = 10'h000, A_CTRL = 10'h001, A_STATUS = 10'h002, A_VREF = 10'h003,
                           A_DLY = 10'h004, A_DFE = 10'h005, A_TRIM = 10'h006, A_SLIP = 10'h007,
                           A_ERRCNT = 10'h008, A_WORDCNT = 10'h009, A_SETTLE = 10'h00A, A_POINT = 10'h00B,
                           A_TMO = 10'h00C, A_RXWORD = 10'h00D, A_EYEMIN = 10'h00E, A_FIFO = 10'h00F,
                           A_ABORT = 10'h010;

    // map storage: [13:8] hi, [7:2] lo, [1] ok, [0] multi, in flip-flops without reset (enable only); map_vld[d]
    // (with reset) says that column d has been written since the reset, and an unwritten column reads 0
    logic [13:0] map [0:63];
    logic [63:0] map_vld;

    // The access phase decodes flip-flops, not ports: paddr's word index, pwrite and the address decode below
    // (with pwdata's time-out check) are registered at every edge, so that in an access phase they hold the setup
    // phase's values (APB holds paddr, pwrite and pwdata through both phases), and the errors, the write enables
    // and the read mux start from flip-flops (from the ports they took too long at the slow corner with the ports'
    // input budget).
    wire tmo_ok = (pwdata[4:0] <= 5'd23) && (pwdata[9:5] <= 5'd23) && (pwdata[14:10] <= 5'd23)
               && (pwdata[19:15] <= 5'd23);
    logic [11:2] paddr_q;
    logic        pwrite_q;
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            paddr_q  <= 10'd0;
            pwrite_q <= 1'b0;
        end else begin
            paddr_q  <= paddr[11:2];
            pwrite_q <= pwrite;
        end

    wire [9:0] widx   = paddr_q[11:2];
    wire       is_map = (paddr_q[11:8] == 4'h1);
    logic      pready_q, pslverr_q;
    logic [31:0] prdata_q;
    wire       acc1   = psel && penable && !pready_q;   // the access phase's first cycle (the wait state)
    wire       wr     = acc1 && pwrite_q;

    // address decode (known, writable, map, ABORT) from the ports, registered at every edge like paddr_q: in the
    // access phase the error test starts from flip-flops (decoded from paddr_q it came too late at the slow corner
    // on the way to the read word's select)
    logic known, writable;
    wire [9:0] widx_in   = paddr[11:2];
    wire       is_map_in = (paddr[11:8] == 4'h1);
    always_comb begin
        known    = 1'b1;
        writable = 1'b0;
        if (is_map_in) known = 1'b1;
        else case (widx_in)
            A_ID, A_STATUS, A_WORDCNT, A_RXWORD:                   writable = 1'b0;
            A_CTRL, A_VREF, A_DLY, A_DFE, A_TRIM, A_SLIP, A_ERRCNT,
            A_SETTLE, A_POINT, A_EYEMIN, A_FIFO, A_ABORT:          writable = 1'b1;
            A_TMO:                                                 writable = tmo_ok;
            default:                                               known = 1'b0;
        endcase
    end
    logic addr_bad_q, writable_q, is_abort_q;
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            addr_bad_q <= 1'b0;
            writable_q <= 1'b0;
            is_abort_q <= 1'b0;
        end else begin
            addr_bad_q <= (paddr[1:0] != 2'd0) || !known;
            writable_q <= writable;
            is_abort_q <= !is_map_in && (widx_in == A_ABORT);
        end

    wire bad = addr_bad_q || (pwrite_q && ((busy && !is_abort_q) || !writable_q)) || (!pwrite_q && busy && is_map);
    wire wok = wr && !bad;

    assign pready  = pready_q;
    assign pslverr = pslverr_q;

    // Two read ports on the map: the APB's at paddr_q (in the wait state, into prdata's flip-flops), the centre's
    // at map_rd_col (read only while training runs, when the APB's map reads are refused). One shared port put
    // busy's decode ahead of the 64-way mux, too slow for the 125 MHz clock at the slow corner when prdata was
    // combinational.
    wire [13:0] map_q = map_vld[paddr_q[7:2]] ? map[paddr_q[7:2]] : 14'd0;
    wire [11:0] ctr_run = {map[map_rd_col][13:8], map[map_rd_col][7:2]};
    assign map_rd_lo = map_vld[map_rd_col] ? ctr_run[5:0] : 6'd0;
    assign map_rd_hi = map_vld[map_rd_col] ? ctr_run[11:6] : 6'd0;
    assign map_rd_ok = map_vld[map_rd_col] && map[map_rd_col][1];
    wire [31:0] map_word = {14'd0, map_q[0], map_q[1], 2'd0, map_q[13:8], 2'd0, map_q[7:2]};

    // read data
    logic [31:0] rdata;
    always_comb begin
        rdata = 32'd0;
        if (is_map) rdata = map_word;
        else case (widx)
            A_ID:      rdata = 32'h49474D41;
            A_CTRL:    rdata = {19'd0, 1'b0, pat_sel, cal, odt_en, en, 4'd0};
            A_STATUS:  rdata = {4'd0, status};
            A_VREF:    rdata = {26'd0, vref_code};
            A_DLY:     rdata = {26'd0, dly_code};
            A_DFE:     rdata = {29'd0, dfe_code};
            A_TRIM:    rdata = {3'd0, trim3, 3'd0, trim2, 3'd0, trim1, 3'd0, trim0};
            A_SLIP:    rdata = {28'd0, slip};
            A_ERRCNT:  rdata = {8'd0, err_cnt};
            A_WORDCNT: rdata = {8'd0, word_cnt};
            A_SETTLE:  rdata = {8'd0, settle_p, settle_d, settle_v};
            A_POINT:   rdata = {chk_words, 8'd0, pt_words};
            A_TMO:     rdata = {12'd0, tmo_check, tmo_align, tmo_eye, tmo_cal};
            A_RXWORD:  rdata = {16'd0, rx_word};
            A_EYEMIN:  rdata = {17'd0, min_h, 1'b0, min_w};
            A_FIFO:    rdata = {31'd0, flush_en};
            default:   rdata = 32'd0;
        endcase
    end
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            pready_q  <= 1'b0;
            pslverr_q <= 1'b0;
            prdata_q  <= 32'd0;
        end else begin
            pready_q  <= acc1;
            pslverr_q <= acc1 && bad;
            prdata_q  <= (acc1 && !pwrite_q && !bad) ? rdata : 32'd0;
        end
    assign prdata = prdata_q;

    always_ff @(posedge clk)
        if (map_we) map[map_col] <= {map_hi, map_lo, map_ok, map_multi};
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) map_vld <= 64'd0;
        else if (map_we) map_vld[map_col] <= 1'b1;

    // the codes as they were at the start of a training (start while idle), and each we_* one cycle late
    logic [5:0] sv_vref, sv_dly;
    logic [4:0] sv_trim0, sv_trim1, sv_trim2, sv_trim3;
    logic [3:0] sv_slip;
    logic       we_trim_q, we_vd_q, we_slip_q, we_pat_q;
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            sv_vref   <= 6'd28;
            sv_dly    <= 6'd0;
            sv_trim0  <= 5'd16;
            sv_trim1  <= 5'd16;
            sv_trim2  <= 5'd16;
            sv_trim3  <= 5'd16;
            sv_slip   <= 4'd0;
            we_trim_q <= 1'b0;
            we_vd_q   <= 1'b0;
            we_slip_q <= 1'b0;
            we_pat_q  <= 1'b0;
        end else begin
            we_trim_q <= we_trim;
            we_vd_q   <= we_vd;
            we_slip_q <= we_slip;
            we_pat_q  <= we_pat;
            if (start && !busy) begin
                sv_vref  <= vref_code;
                sv_dly   <= dly_code;
                sv_trim0 <= trim0;
                sv_trim1 <= trim1;
                sv_trim2 <= trim2;
                sv_trim3 <= trim3;
                sv_slip  <= slip;
            end
        end

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            vref_code   <= 6'd28;
            dly_code    <= 6'd0;
            dfe_code    <= 3'd0;
            trim0       <= 5'd16;
            trim1       <= 5'd16;
            trim2       <= 5'd16;
            trim3       <= 5'd16;
            cal         <= 1'b0;
            odt_en      <= 1'b1;
            slip        <= 4'd0;
            pat_sel     <= 2'd0;
            start       <= 1'b0;
            en          <= 4'hF;
            prbs_resync <= 1'b0;
            prbs_clr    <= 1'b0;
            settle_v    <= 8'd16;
            settle_d    <= 8'd52;
            settle_p    <= 8'd64;
            pt_words    <= 8'd32;
            chk_words   <= 16'd1024;
            tmo_cal     <= 5'd12;
            tmo_eye     <= 5'd19;
            tmo_align   <= 5'd12;
            tmo_check   <= 5'd14;
            min_w       <= 7'd1;
            min_h       <= 7'd1;
            flush_en    <= 1'b1;
            fifo_flush  <= 1'b0;
            abort       <= 1'b0;
        end else begin
            start       <= 1'b0;
            prbs_resync <= 1'b0;
            prbs_clr    <= 1'b0;
            fifo_flush  <= 1'b0;
            abort       <= 1'b0;
            // the sequencer's codes, on the cycle after each write enable too
            if (we_trim || we_trim_q) begin
                trim0 <= t_trim0;
                trim1 <= t_trim1;
                trim2 <= t_trim2;
                trim3 <= t_trim3;
                cal   <= t_cal;
            end
            if (we_vd || we_vd_q) begin
                vref_code <= t_vref;
                dly_code  <= t_dly;
            end
            if (we_slip || we_slip_q) slip <= t_slip;
            if (we_pat || we_pat_q) pat_sel <= t_pat;
            // a training ended by a failure or a time-out: the codes from before it, cal and pat_sel dropped
            if (restore) begin
                vref_code <= sv_vref;
                dly_code  <= sv_dly;
                trim0     <= sv_trim0;
                trim1     <= sv_trim1;
                trim2     <= sv_trim2;
                trim3     <= sv_trim3;
                slip      <= sv_slip;
                cal       <= 1'b0;
                pat_sel   <= 2'd0;
            end
            // APB writes (never while training runs)
            if (wok) case (widx)
                A_CTRL: begin
                    start       <= pwdata[0];
                    en          <= pwdata[7:4];
                    odt_en      <= pwdata[8];
                    cal         <= pwdata[9];
                    pat_sel     <= pwdata[11:10];
                    prbs_resync <= pwdata[12];
                end
                A_VREF: vref_code <= pwdata[5:0];
                A_DLY:  dly_code  <= pwdata[5:0];
                A_DFE:  dfe_code  <= pwdata[2:0];
                A_TRIM: begin
                    trim0 <= pwdata[4:0];
                    trim1 <= pwdata[12:8];
                    trim2 <= pwdata[20:16];
                    trim3 <= pwdata[28:24];
                end
                A_SLIP:   slip <= pwdata[3:0];
                A_ERRCNT: prbs_clr <= 1'b1;
                A_SETTLE: begin
                    settle_v <= pwdata[7:0];
                    settle_d <= pwdata[15:8];
                    settle_p <= pwdata[23:16];
                end
                A_POINT: begin
                    pt_words  <= pwdata[7:0];
                    chk_words <= pwdata[31:16];
                end
                A_TMO: begin
                    tmo_cal   <= pwdata[4:0];
                    tmo_eye   <= pwdata[9:5];
                    tmo_align <= pwdata[14:10];
                    tmo_check <= pwdata[19:15];
                end
                A_EYEMIN: begin
                    min_w <= pwdata[6:0];
                    min_h <= pwdata[14:8];
                end
                A_FIFO: begin
                    flush_en   <= pwdata[0];
                    fifo_flush <= pwdata[1];
                end
                A_ABORT: abort <= pwdata[0];
                default: ;
            endcase
        end
endmodule
