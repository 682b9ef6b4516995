// prbs7_check: PRBS7 (x^7 + x^6 + 1: b[n] = b[n-6] xor b[n-7]) checker, 16 bits a clk cycle, with lock and
// error counting.
//
// Bits in time order, din[0] first. Acquisition is self-synchronising: the first word after a resync only fills
// the 7-bit history; then each word's bits are predicted from the received bits themselves, and two consecutive
// words predicted without an error, whose last seven bits are not all 0, lock the checker. The all-0 stream obeys
// the recurrence too, so it never locks (it is not a state of the sequence). Locked, a local generator runs from
// the history at lock and each received bit is compared with it: every wrong bit counts once (a self-synchronising
// comparison would count each error three times). Four consecutive words with 4 or more wrong bits each drop the
// lock (the stream has slipped or stopped) and acquisition starts again.
// Outputs: err_valid strobes for each word compared while locked, with err_any (registered with the nibbles' counts:
// some bit of that word was wrong, the training's pass test, which then needs no adder); err_word, that word's
// count of wrong bits, is internal; err_cnt
// (sum of err_word) and word_cnt (words compared) saturate at all 1s; clr zeroes them.
// Timing (125 MHz at the slow corner): the word's count of wrong bits is split over two cycles. The compare edge
// registers the four nibbles' counts (0..4 each); err_word is their sum, combinational from those registers, so it
// is valid in the err_valid cycle as before. The lock decisions need no full count: no wrong bit is diff == 0,
// and 4 or more is a carry test on the nibbles' counts. err_cnt adds err_word at the edge that ends the err_valid
// cycle, one cycle after word_cnt counts the word (a word compared in a clr cycle is counted by neither).
module prbs7_check (
    input  logic        clk,
    input  logic        rst_n,
    input  logic [15:0] din,
    input  logic        vin,
    input  logic        resync,
    input  logic        clr,
    output logic        locked,
    output logic        err_valid,
    output logic        err_any,
    output logic [23:0] err_cnt,
    output logic [23:0] word_cnt
);
    logic [6:0]  hist;        // the last 7 bits: hist[0] oldest (b[n-7]) .. hist[6] newest (b[n-1])
    logic        hist_ok;     // hist holds received (acquiring) or generated (locked) bits
    logic [1:0]  good;        // consecutive words predicted without error while acquiring
    logic [1:0]  bad;         // consecutive words with 4 or more errors while locked

    // received stream extended by the history, and the local generator's stream
    wire [16:0] rx_ext = {din[9:0], hist};
    // the local generator: the next 16 bits of the sequence after the history, gen[i] = b[n+i], each written out as
    // the xor of history bits that b[t] = b[t-6] xor b[t-7] gives (one expression: it simulates fast)
    wire [15:0] gen = {
        hist[1] ^ hist[2] ^ hist[3] ^ hist[4],
        hist[0] ^ hist[1] ^ hist[2] ^ hist[3],
        hist[1] ^ hist[2] ^ hist[6],
        hist[0] ^ hist[1] ^ hist[5],
        hist[4] ^ hist[6],
        hist[3] ^ hist[5],
        hist[2] ^ hist[4],
        hist[1] ^ hist[3],
        hist[0] ^ hist[2],
        hist[0] ^ hist[1] ^ hist[6],
        hist[5] ^ hist[6],
        hist[4] ^ hist[5],
        hist[3] ^ hist[4],
        hist[2] ^ hist[3],
        hist[1] ^ hist[2],
        hist[0] ^ hist[1]
    };
    wire [15:0] pred_rx = rx_ext[16:1] ^ rx_ext[15:0];   // pred_rx[i] = b[i-6] xor b[i-7]

    wire [15:0] diff = locked ? (din ^ gen) : (din ^ pred_rx);
    // wrong bits of each nibble (0..4), the word's none and 4-or-more flags
    function automatic logic [2:0] cnt4(input logic [3:0] b);
        return {2'd0, b[0]} + {2'd0, b[1]} + {2'd0, b[2]} + {2'd0, b[3]};
    endfunction
    wire [2:0] nib0 = cnt4(diff[3:0]),   nib1 = cnt4(diff[7:4]);
    wire [2:0] nib2 = cnt4(diff[11:8]),  nib3 = cnt4(diff[15:12]);
    wire [3:0] half_lo = {1'b0, nib0} + {1'b0, nib1};    // 0..8
    wire [3:0] half_hi = {1'b0, nib2} + {1'b0, nib3};
    // 4 or more: either half has 4 or more, or else the halves' two low bits add up to 4 or more (their carry)
    wire       low_carry = (half_lo[1] && half_hi[1]) || ((half_lo[1] || half_hi[1]) && half_lo[0] && half_hi[0]);
    wire       err_none  = (diff == 16'd0);
    wire       err_ge4   = (half_lo[3:2] != 2'd0) || (half_hi[3:2] != 2'd0) || low_carry;

    wire        rx_tail_nz = (din[15:9] != 7'd0);
    // the compared word's nibble counts (registered at the compare edge) and their sum
    logic [2:0] nib_q [0:3];
    logic       cnt_pend;     // err_word is to be added to err_cnt at the next edge
    logic [4:0] err_word;     // the compared word's count of wrong bits (into err_cnt)
    assign err_word = 5'({2'd0, nib_q[0]} + {2'd0, nib_q[1]}) + 5'({2'd0, nib_q[2]} + {2'd0, nib_q[3]});
    wire [24:0] err_sum    = {1'b0, err_cnt} + {20'd0, err_word};

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            hist      <= 7'd0;
            hist_ok   <= 1'b0;
            good      <= 2'd0;
            bad       <= 2'd0;
            locked    <= 1'b0;
            err_valid <= 1'b0;
            nib_q[0]  <= 3'd0;
            nib_q[1]  <= 3'd0;
            nib_q[2]  <= 3'd0;
            nib_q[3]  <= 3'd0;
            err_any   <= 1'b0;
        end else begin
            err_valid <= 1'b0;
            if (resync) begin
                hist_ok <= 1'b0;
                good    <= 2'd0;
                bad     <= 2'd0;
                locked  <= 1'b0;
            end else if (vin) begin
                if (!locked) begin
                    hist    <= din[15:9];
                    hist_ok <= 1'b1;
                    if (hist_ok && err_none && rx_tail_nz) begin
                        if (good == 2'd1) begin
                            locked <= 1'b1;
                            good   <= 2'd0;
                        end else good <= good + 2'd1;
                    end else good <= 2'd0;
                end else begin
                    hist      <= gen[15:9];
                    err_valid <= 1'b1;
                    nib_q[0]  <= nib0;
                    nib_q[1]  <= nib1;
                    nib_q[2]  <= nib2;
                    nib_q[3]  <= nib3;
                    err_any   <= !err_none;
                    if (err_ge4) begin
                        if (bad == 2'd3) begin
                            locked  <= 1'b0;
                            hist_ok <= 1'b0;
                            bad     <= 2'd0;
                        end else bad <= bad + 2'd1;
                    end else bad <= 2'd0;
                end
            end
        end

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            err_cnt  <= 24'd0;
            word_cnt <= 24'd0;
            cnt_pend <= 1'b0;
        end else begin
            cnt_pend <= vin && locked && !resync && !clr;
            if (clr) begin
                err_cnt  <= 24'd0;
                word_cnt <= 24'd0;
            end else begin
                if (cnt_pend) err_cnt <= err_sum[24] ? 24'hFFFFFF : err_sum[23:0];
                if (vin && locked && !resync && word_cnt != 24'hFFFFFF) word_cnt <= word_cnt + 24'd1;
            end
        end
endmodule
