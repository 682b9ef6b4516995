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
// Outputs: err_valid strobes for each word compared while locked, with err_word its count of wrong bits; err_cnt
// (sum of err_word) and word_cnt (words compared) saturate at all 1s; clr zeroes them.
module prbs7_check (
    input  logic        clk,
    input  logic        rst_n,
    input  logic [15:0] din,
    input  logic        vin,
    input  logic        resync,
    input  logic        clr,
    output logic        locked,
    output logic        err_valid,
    output logic [4:0]  err_word,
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
    // wrong bits of the word
    wire [4:0] nerr = {4'd0, diff[0]} + {4'd0, diff[1]} + {4'd0, diff[2]} + {4'd0, diff[3]} + {4'd0, diff[4]} + {4'd0, diff[5]} + {4'd0, diff[6]} + {4'd0, diff[7]}
                    + {4'd0, diff[8]} + {4'd0, diff[9]} + {4'd0, diff[10]} + {4'd0, diff[11]} + {4'd0, diff[12]} + {4'd0, diff[13]} + {4'd0, diff[14]} + {4'd0, diff[15]};

    wire        rx_tail_nz = (din[15:9] != 7'd0);
    wire [24:0] err_sum    = {1'b0, err_cnt} + {20'd0, nerr};

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            hist      <= 7'd0;
            hist_ok   <= 1'b0;
            good      <= 2'd0;
            bad       <= 2'd0;
            locked    <= 1'b0;
            err_valid <= 1'b0;
            err_word  <= 5'd0;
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
                    if (hist_ok && nerr == 5'd0 && rx_tail_nz) begin
                        if (good == 2'd1) begin
                            locked <= 1'b1;
                            good   <= 2'd0;
                        end else good <= good + 2'd1;
                    end else good <= 2'd0;
                end else begin
                    hist      <= gen[15:9];
                    err_valid <= 1'b1;
                    err_word  <= nerr;
                    if (nerr >= 5'd4) begin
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
        end else if (clr) begin
            err_cnt  <= 24'd0;
            word_cnt <= 24'd0;
        end else if (vin && locked && !resync) begin
            err_cnt  <= err_sum[24] ? 24'hFFFFFF : err_sum[23:0];
            if (word_cnt != 24'hFFFFFF) word_cnt <= word_cnt + 24'd1;
        end
endmodule
