// eye_search: joint Vref and strobe-delay search that writes the margin map, then the centre.
//
// Raster: for each delay code d = 0..63, vref code v = 0..63 upward. Each code change is followed by a settling
// wait before anything is counted: settle_d clk cycles after a new delay code (which also brings vref back from 63
// to 0: the ladder's largest step), settle_v after a vref step of one code. Both waits include the word path's own
// latency (about 5 clk cycles from the sampler to this block). A point then resynchronises the PRBS7 checker, which
// must lock within ACQ_MAX words, and passes when the next pt_words words (16 bits each) are compared with no
// wrong bit and no loss of lock; the first error fails the point at once.
// Map: per delay column the longest run of consecutive passing vref codes (the lowest on a tie), whether the
// column has any pass, and whether it has more than one run (written to the register block at the column's end).
// Centre: a column's height is the length of its longest passing vref run (the map's entry); H is the tallest
// column's. d* is the middle, rounded down, of the longest run of consecutive delay codes whose column is at least
// half as tall as the tallest (2 h >= H; the first on a tie), so that short columns at the eye's edges (runs of 1
// or 2 codes) do not stretch the run; v* is the middle, rounded down, of column d*'s longest passing vref run (the
// lowest on a tie). The eye's width is that run's length in delay codes, its height column d*'s height; either
// below min_w or min_h ends the step with too_small (the codes are still set to the centre). No passing column at all:
// noeye. abort returns to idle at once.
// The centre reads the map back through its read port after the raster, two cycles a column (S_SCAN_RD: the
// column's entry into registers, S_SCAN_EV: its height against H and the run), then d* (S_CENTRE2), column d*'s
// run (S_CMAP), v* and the codes (S_CSET): each step fits the 125 MHz clock at the slow corner.
// flush pulses on every delay-code change (the raster's start, each new column, the centre) when flush_en is set:
// the gearbox's FIFO is emptied through both clock domains' synchronisers (rx_gearbox), and the settling wait
// after the change lasts until that flush is over (flushing low) as well as settle_d cycles.
module eye_search (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       start,
    input  logic       abort,
    input  logic [7:0] settle_v,
    input  logic [7:0] settle_d,
    input  logic [7:0] pt_words,
    input  logic [6:0] min_w,         // minimum eye width, delay codes (0 or 1: any eye)
    input  logic [6:0] min_h,         // minimum eye height, vref codes (0 or 1: any eye)
    input  logic       flush_en,
    input  logic       flushing,      // the gearbox's FIFO flush is running
    output logic       flush,
    input  logic       vin,
    input  logic       locked,
    input  logic       err_valid,
    input  logic       err_any,       // the err_valid word had a wrong bit
    output logic [5:0] vref,
    output logic [5:0] dly,
    output logic       resync,
    output logic       done,
    output logic       noeye,
    output logic       too_small,
    // map column write
    output logic       map_we,
    output logic [5:0] map_col,
    output logic [5:0] map_lo,
    output logic [5:0] map_hi,
    output logic       map_ok,
    output logic       map_multi,
    // map column read (for the centre)
    output logic [5:0] map_rd_col,
    input  logic [5:0] map_rd_lo,
    input  logic [5:0] map_rd_hi,
    input  logic       map_rd_ok
);
    localparam logic [7:0] ACQ_MAX = 8'd8;
    localparam logic [3:0] S_IDLE = 4'd0, S_SETTLE = 4'd1, S_RSYNC = 4'd2, S_ACQ = 4'd3, S_COUNT = 4'd4,
                           S_NEXT = 4'd5, S_COLEND = 4'd6, S_CENTRE = 4'd7, S_CMAP = 4'd8, S_CSET = 4'd9,
                           S_SCAN_RD = 4'd10, S_SCAN_EV = 4'd11, S_CENTRE2 = 4'd12;

    logic [3:0] state;
    logic [7:0] cnt;          // settle cycles left, or words seen at this point
    logic       pt_pass;
    // runs in the current column
    logic       in_run;
    logic [5:0] run_lo;
    logic [6:0] run_len;
    logic [5:0] best_lo, best_hi;
    logic [6:0] best_len;
    logic [1:0] nruns;        // runs seen in this column, saturating at 2
    // the tallest column's height, and the runs of columns at least half as tall
    logic [6:0] h_max;
    logic       rd_ok_q;
    logic [5:0] rd_col;
    logic       c_in_run;
    logic [5:0] c_run_lo;
    logic [6:0] c_run_len;
    logic [5:0] c_best_lo;
    logic [6:0] c_best_len;
    // the centre's registers: the column read (the scan's, then d*), and its longest passing vref run as the map
    // gives it
    logic [5:0] rd_lo_q, rd_hi_q;

    wire [6:0] run_len_next   = in_run ? run_len + 7'd1 : 7'd1;
    wire [5:0] run_lo_next    = in_run ? run_lo : vref;
    wire       col_pass       = (best_len != 7'd0);
    wire [6:0] c_run_len_next = c_in_run ? c_run_len + 7'd1 : 7'd1;
    wire [5:0] c_run_lo_next  = c_in_run ? c_run_lo : rd_col;
    wire [6:0] rd_h           = {1'b0, rd_hi_q - rd_lo_q} + 7'd1;          // the column's height (when rd_ok_q)
    wire       col_tall       = rd_ok_q && ({rd_h, 1'b0} >= {1'b0, h_max});
    // middles, rounded down: a + (len - 1) / 2 of a run of len from a; (lo + hi) / 2 = lo + (hi - lo) / 2
    wire [5:0] d_star         = c_best_lo + 6'((c_best_len - 7'd1) >> 1);
    wire [5:0] v_star         = rd_lo_q + ((rd_hi_q - rd_lo_q) >> 1);

    assign resync     = (state == S_RSYNC);
    assign map_we     = (state == S_COLEND);
    assign map_col    = dly;
    assign map_lo     = col_pass ? best_lo : 6'd0;
    assign map_hi     = col_pass ? best_hi : 6'd0;
    assign map_ok     = col_pass;
    assign map_multi  = nruns[1];
    assign map_rd_col = rd_col;

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            state      <= S_IDLE;
            cnt        <= 8'd0;
            pt_pass    <= 1'b0;
            vref       <= 6'd0;
            dly        <= 6'd0;
            done       <= 1'b0;
            noeye      <= 1'b0;
            too_small      <= 1'b0;
            flush      <= 1'b0;
            h_max      <= 7'd0;
            rd_ok_q    <= 1'b0;
            rd_col     <= 6'd0;
            in_run     <= 1'b0;
            run_lo     <= 6'd0;
            run_len    <= 7'd0;
            best_lo    <= 6'd0;
            best_hi    <= 6'd0;
            best_len   <= 7'd0;
            nruns      <= 2'd0;
            c_in_run   <= 1'b0;
            c_run_lo   <= 6'd0;
            c_run_len  <= 7'd0;
            c_best_lo  <= 6'd0;
            c_best_len <= 7'd0;
            rd_lo_q    <= 6'd0;
            rd_hi_q    <= 6'd0;
        end else begin
            done  <= 1'b0;
            flush <= 1'b0;
            if (abort) state <= S_IDLE;
            else case (state)
                S_IDLE: if (start) begin
                    vref       <= 6'd0;
                    dly        <= 6'd0;
                    flush      <= flush_en;
                    noeye      <= 1'b0;
                    too_small      <= 1'b0;
                    h_max      <= 7'd0;
                    in_run     <= 1'b0;
                    best_len   <= 7'd0;
                    nruns      <= 2'd0;
                    c_in_run   <= 1'b0;
                    c_best_len <= 7'd0;
                    cnt        <= settle_d;
                    state      <= S_SETTLE;
                end
                S_SETTLE:
                    if (cnt != 8'd0) cnt <= cnt - 8'd1;
                    else if (!flushing && !flush) state <= S_RSYNC;
                S_RSYNC: begin
                    cnt   <= 8'd0;
                    state <= S_ACQ;
                end
                S_ACQ:
                    if (locked) begin
                        cnt   <= 8'd0;
                        state <= S_COUNT;
                    end else if (vin) begin
                        if (cnt == ACQ_MAX - 8'd1) begin
                            pt_pass <= 1'b0;
                            state   <= S_NEXT;
                        end else cnt <= cnt + 8'd1;
                    end
                S_COUNT:
                    if (!locked || (err_valid && err_any)) begin
                        pt_pass <= 1'b0;
                        state   <= S_NEXT;
                    end else if (err_valid) begin
                        if (cnt + 8'd1 >= pt_words) begin
                            pt_pass <= 1'b1;
                            state   <= S_NEXT;
                        end else cnt <= cnt + 8'd1;
                    end
                S_NEXT: begin
                    if (pt_pass) begin
                        in_run  <= 1'b1;
                        run_lo  <= run_lo_next;
                        run_len <= run_len_next;
                        if (!in_run && !nruns[1]) nruns <= nruns + 2'd1;
                        if (run_len_next > best_len) begin
                            best_lo  <= run_lo_next;
                            best_hi  <= vref;
                            best_len <= run_len_next;
                        end
                    end else in_run <= 1'b0;
                    if (vref == 6'd63) state <= S_COLEND;
                    else begin
                        vref  <= vref + 6'd1;
                        cnt   <= settle_v;
                        state <= S_SETTLE;
                    end
                end
                S_COLEND: begin
                    if (col_pass && best_len > h_max) h_max <= best_len;
                    in_run   <= 1'b0;
                    best_len <= 7'd0;
                    nruns    <= 2'd0;
                    if (dly == 6'd63) state <= S_CENTRE;
                    else begin
                        dly   <= dly + 6'd1;
                        vref  <= 6'd0;
                        cnt   <= settle_d;
                        flush <= flush_en;
                        state <= S_SETTLE;
                    end
                end
                S_CENTRE:
                    if (h_max == 7'd0) begin
                        noeye <= 1'b1;
                        done  <= 1'b1;
                        state <= S_IDLE;
                    end else begin
                        rd_col     <= 6'd0;
                        c_in_run   <= 1'b0;
                        c_best_len <= 7'd0;
                        state      <= S_SCAN_RD;
                    end
                S_SCAN_RD: begin
                    // map_rd_col = rd_col; the register block answers in the same cycle
                    rd_ok_q <= map_rd_ok;
                    rd_lo_q <= map_rd_lo;
                    rd_hi_q <= map_rd_hi;
                    state   <= S_SCAN_EV;
                end
                S_SCAN_EV: begin
                    if (col_tall) begin
                        c_in_run  <= 1'b1;
                        c_run_lo  <= c_run_lo_next;
                        c_run_len <= c_run_len_next;
                        if (c_run_len_next > c_best_len) begin
                            c_best_lo  <= c_run_lo_next;
                            c_best_len <= c_run_len_next;
                        end
                    end else c_in_run <= 1'b0;
                    if (rd_col == 6'd63) state <= S_CENTRE2;
                    else begin
                        rd_col <= rd_col + 6'd1;
                        state  <= S_SCAN_RD;
                    end
                end
                S_CENTRE2: begin
                    rd_col <= d_star;
                    state  <= S_CMAP;
                end
                S_CMAP: begin
                    // map_rd_col = d* here
                    rd_lo_q <= map_rd_lo;
                    rd_hi_q <= map_rd_hi;
                    state   <= S_CSET;
                end
                S_CSET: begin
                    dly   <= rd_col;
                    vref  <= v_star;
                    flush <= flush_en && (rd_col != dly);
                    too_small <= (c_best_len < min_w) || (rd_h < min_h);
                    done  <= 1'b1;
                    state <= S_IDLE;
                end
                default: state <= S_IDLE;
            endcase
        end
endmodule
