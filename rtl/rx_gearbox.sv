// rx_gearbox: demux12's 8-bit words at 250 MHz (wclk) to one 16-bit word at 125 MHz (clk), with a bit slip.
//
// Bit order: every word is in time order, least significant bit first (word[0] is the earliest bit; demux12 gives
// word[3:0] = one 2 ns cycle of d[3:0] and word[7:4] the next, so an 8-bit word is eight bits in time order).
// wclk domain: the word is captured on wclk's rising edge (demux12 changes it one clock-to-q after that edge), two
// consecutive words are paired into 16 bits {second, first} and written into an 8-entry asynchronous FIFO. Which two
// words pair up is fixed by the reset release and is arbitrary, as demux12's own nibble pairing is: the slip
// covers both (any start of the 16-bit word, 0..15 bits).
// Crossing: the FIFO's write and read pointers cross as Gray codes through two flip-flops each; a memory entry is
// read only after its write pointer has crossed, so the entry has been stable for at least two clk cycles.
// wclk is a divided copy of the forwarded strobe, so on the average it delivers exactly one 16-bit word per clk
// cycle; the FIFO holds the words in flight through both pointers' two-flip-flop crossings (about 3 clk
// cycles one way and 1 the other: 4 entries overflowed at the start in the bench, 8 never do); a full FIFO drops the word and sets the sticky overflow flag (never seen in the bench, where the rates
// are exact).
// clk domain: a word is read whenever the FIFO is not empty; the slip stage keeps the previous word and presents
// out[i] = {cur, prev}[i + slip], i.e. slip bits later than the FIFO's own boundary. A slip change acts on the next
// word. Flush (a clk pulse; flushing is high from it until the flush is over): the request crosses into wclk
// through two flip-flops; there the write side stops writing and restarts its pairing, and acknowledges back into
// clk through two flip-flops; the clk side then reads the FIFO empty (the write pointer no longer moves), drops the
// request, and waits for the acknowledgement to fall before the next word is valid. No word is valid from the
// pulse until then, and the FIFO restarts empty, whatever a runt wclk edge did to its level. data_raw is the same word unslipped (the FIFO's own boundary, slip 0), valid with data: its bits k, k+4,
// k+8 and k+12 are always sampler k's decisions, whatever the slip (offset calibration reads it). Each domain has its reset asserted asynchronously by rst_n and released through two flip-flops of its own
// clock.
module rx_gearbox (
    input  logic        wclk,
    input  logic        clk,
    input  logic        rst_n,
    input  logic [7:0]  word_in,
    input  logic [3:0]  slip,
    input  logic        flush,
    output logic        flushing,
    output logic [15:0] data,
    output logic [15:0] data_raw,
    output logic        valid,
    output logic        overflow
);
    // ---- resets, released synchronously in each domain ----
    logic [1:0] wrst_sync, rrst_sync;
    always_ff @(posedge wclk or negedge rst_n)
        if (!rst_n) wrst_sync <= 2'b00;
        else        wrst_sync <= {wrst_sync[0], 1'b1};
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) rrst_sync <= 2'b00;
        else        rrst_sync <= {rrst_sync[0], 1'b1};
    wire wrst_n = wrst_sync[1];
    wire rrst_n = rrst_sync[1];

    // ---- wclk domain: capture, pair, write ----
    logic [7:0]  w_first;     // first word of the pair
    logic        w_half;      // 1: w_first holds the first word, the next one completes the pair
    logic [15:0] mem [0:7];
    logic [3:0]  wbin, wgray; // write pointer, binary and Gray
    logic [3:0]  rgray_w1, rgray_w2;
    logic        w_ovf;
    logic [3:0]  rbin, rgray_r;   // read pointer (clk domain), binary and Gray
    logic        f_req;           // flush request (clk domain)
    logic        freq_w1, freq_w2, fack_w;   // the request in wclk, and the acknowledgement
    logic        fack_r1, fack_r2;           // the acknowledgement in clk

    wire [3:0] wbin_next  = wbin + 4'd1;
    wire [3:0] wgray_next = wbin_next ^ (wbin_next >> 1);
    // full: the next write pointer would equal the read pointer with the top two Gray bits inverted. It is taken
    // into w_full_q in the cycle before a pair's write (wgray moves only at a write, so it is the write's own
    // pointer; a read pointer that moves in between only makes the flag conservative): the write enable is then
    // flip-flops and one gate, off the wclk path through the pointer compare (routed setup slack at the slow corner)
    wire       w_full     = (wgray == {~rgray_w2[3:2], rgray_w2[1:0]});
    logic      w_full_q;

    always_ff @(posedge wclk or negedge wrst_n)
        if (!wrst_n) begin
            rgray_w1 <= 4'd0;
            rgray_w2 <= 4'd0;
            freq_w1  <= 1'b0;
            freq_w2  <= 1'b0;
            fack_w   <= 1'b0;
        end else begin
            rgray_w1 <= rgray_r;
            rgray_w2 <= rgray_w1;
            freq_w1  <= f_req;
            freq_w2  <= freq_w1;
            fack_w   <= freq_w2;
        end

    always_ff @(posedge wclk or negedge wrst_n)
        if (!wrst_n) begin
            w_first <= 8'd0;
            w_half  <= 1'b0;
            wbin    <= 4'd0;
            wgray   <= 4'd0;
            w_ovf   <= 1'b0;
            w_full_q <= 1'b0;
        end else begin
            if (!w_half) w_full_q <= w_full;
            if (freq_w2) w_half <= 1'b0;          // flushing: no write; the pairing restarts after it
            else begin
                w_half <= ~w_half;
                if (!w_half) w_first <= word_in;
                else if (w_full_q) w_ovf <= 1'b1;
                else begin
                    wbin  <= wbin_next;
                    wgray <= wgray_next;
                end
            end
        end

    // the memory has no reset: an entry is read only after it has been written
    always_ff @(posedge wclk)
        if (w_half && !w_full_q && !freq_w2) mem[wbin[2:0]] <= {word_in, w_first};

    // ---- clk domain: read, slip ----
    logic [3:0]  wgray_r1, wgray_r2;
    logic        ovf_r1, ovf_r2;
    logic [15:0] cur, prev;
    logic        cur_v;

    wire [3:0] rbin_next  = rbin + 4'd1;
    wire [3:0] rgray_next = rbin_next ^ (rbin_next >> 1);
    wire       r_empty    = (rgray_r == wgray_r2);

    always_ff @(posedge clk or negedge rrst_n)
        if (!rrst_n) begin
            wgray_r1 <= 4'd0;
            wgray_r2 <= 4'd0;
            ovf_r1   <= 1'b0;
            ovf_r2   <= 1'b0;
            fack_r1  <= 1'b0;
            fack_r2  <= 1'b0;
        end else begin
            wgray_r1 <= wgray;
            wgray_r2 <= wgray_r1;
            ovf_r1   <= w_ovf;
            ovf_r2   <= ovf_r1;
            fack_r1  <= fack_w;
            fack_r2  <= fack_r1;
        end

    // flush sequence (clk): request until acknowledged and read empty, then until the acknowledgement falls
    localparam logic [1:0] F_IDLE = 2'd0, F_REQ = 2'd1, F_DRAIN = 2'd2, F_REL = 2'd3;
    logic [1:0] fstate;
    always_ff @(posedge clk or negedge rrst_n)
        if (!rrst_n) begin
            fstate <= F_IDLE;
            f_req  <= 1'b0;
        end else case (fstate)
            F_IDLE:  if (flush) begin
                f_req  <= 1'b1;
                fstate <= F_REQ;
            end
            F_REQ:   if (fack_r2) fstate <= F_DRAIN;
            F_DRAIN: if (r_empty) begin
                f_req  <= 1'b0;
                fstate <= F_REL;
            end
            default: if (!fack_r2) fstate <= F_IDLE;
        endcase
    assign flushing = flush || (fstate != F_IDLE);

    always_ff @(posedge clk or negedge rrst_n)
        if (!rrst_n) begin
            rbin    <= 4'd0;
            rgray_r <= 4'd0;
            cur     <= 16'd0;
            prev    <= 16'd0;
            cur_v   <= 1'b0;
        end else begin
            cur_v <= !r_empty && !flushing;
            if (!r_empty) begin
                rbin    <= rbin_next;
                rgray_r <= rgray_next;
                cur     <= mem[rbin[2:0]];
                prev    <= cur;
            end
        end

    wire [31:0] window = {cur, prev};

    always_ff @(posedge clk or negedge rrst_n)
        if (!rrst_n) begin
            data     <= 16'd0;
            data_raw <= 16'd0;
            valid    <= 1'b0;
        end else begin
            valid <= cur_v;
            if (cur_v) begin
                data     <= window[{1'b0, slip} +: 16];
                data_raw <= prev;
            end
        end

    assign overflow = ovf_r2;
endmodule
