// offset_cal: the samplers' offset trim search (the Igmara interface's offset calibration algorithm).
//
// With cal high every sampler's input sits on vref and its DFE is off. The signed trim value s of all four
// samplers steps together from -15 up to +15; at each step, after `settle` clk cycles (the trim's and the word
// path's settling), every sampler still searching counts its next M = 16 decisions: sampler k's decisions are bits
// k and k + 4 of each 8-bit word, i.e. bits k, k+4, k+8, k+12 of the 16-bit word (4 a word, 4 words). din is the
// gearbox's unslipped word (data_raw): in the slipped one a slip that is not a multiple of 4 moves every sampler's
// decisions to another sampler's bits. A sampler's
// s is the first s at which the majority of its decisions are 0 (9 or more of 16), and it stays there while the
// others go on. A sampler that has that majority already at -15, or never reaches it by +15, has failed: its
// trim is left at s = 0 and its bit is set in fail_mask.
// Trim code (sign and magnitude): s < 0: code = -s (bit 4 = 0); s >= 0: code = 16 + s.
// abort returns the search to idle at once (the sequencer's time-out); trims and cal keep their values until the
// next start, and cal is dropped.
module offset_cal (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        start,
    input  logic        abort,
    input  logic [15:0] din,
    input  logic        vin,
    input  logic [7:0]  settle,
    output logic        cal,
    output logic [4:0]  trim0,
    output logic [4:0]  trim1,
    output logic [4:0]  trim2,
    output logic [4:0]  trim3,
    output logic        done,
    output logic [3:0]  fail_mask
);
    localparam logic [1:0] S_IDLE = 2'd0, S_SETTLE = 2'd1, S_COUNT = 2'd2, S_DECIDE = 2'd3;

    logic [1:0] state;
    logic [4:0] s_val;        // s + 15, 0..30
    logic [3:0] searching;
    logic [7:0] wait_cnt;
    logic [1:0] words;        // words counted at this step, less one
    logic [4:0] ones [0:3];   // ones among the decisions of each sampler at this step
    logic [4:0] trim [0:3];

    // trim code of s = sv - 15: -s below 0 (bit 4 clear), 16 + s from 0 up
    function automatic logic [4:0] code_of(input logic [4:0] sv);
        code_of = (sv < 5'd15) ? (5'd15 - sv) : (sv + 5'd1);
    endfunction

    // decision at the end of a step: a searching sampler with a majority of 0 stops (found, or failed at -15);
    // one without it fails at +15
    logic [3:0] still, fail_now, maj0;
    always_comb
        for (int k = 0; k < 4; k++) begin
            maj0[k]     = (ones[k] <= 5'd7);
            still[k]    = searching[k] && !maj0[k] && (s_val != 5'd30);
            fail_now[k] = searching[k] && (maj0[k] ? (s_val == 5'd0) : (s_val == 5'd30));
        end

    assign trim0 = trim[0];
    assign trim1 = trim[1];
    assign trim2 = trim[2];
    assign trim3 = trim[3];

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            state     <= S_IDLE;
            s_val     <= 5'd0;
            searching <= 4'd0;
            wait_cnt  <= 8'd0;
            words     <= 2'd0;
            cal       <= 1'b0;
            done      <= 1'b0;
            fail_mask <= 4'd0;
            for (int k = 0; k < 4; k++) begin
                ones[k] <= 5'd0;
                trim[k] <= 5'd16;
            end
        end else begin
            done <= 1'b0;
            if (abort) begin
                state <= S_IDLE;
                cal   <= 1'b0;
            end else case (state)
                S_IDLE: if (start) begin
                    state     <= S_SETTLE;
                    cal       <= 1'b1;
                    s_val     <= 5'd0;
                    searching <= 4'hF;
                    fail_mask <= 4'd0;
                    wait_cnt  <= settle;
                    for (int k = 0; k < 4; k++) trim[k] <= code_of(5'd0);  // s = -15
                end
                S_SETTLE: begin
                    if (wait_cnt != 8'd0) wait_cnt <= wait_cnt - 8'd1;
                    else begin
                        state <= S_COUNT;
                        words <= 2'd0;
                        for (int k = 0; k < 4; k++) ones[k] <= 5'd0;
                    end
                end
                S_COUNT: if (vin) begin
                    for (int k = 0; k < 4; k++)
                        ones[k] <= ones[k] + {4'd0, din[k]} + {4'd0, din[k + 4]}
                                           + {4'd0, din[k + 8]} + {4'd0, din[k + 12]};
                    if (words == 2'd3) state <= S_DECIDE;
                    else words <= words + 2'd1;
                end
                S_DECIDE: begin
                    for (int k = 0; k < 4; k++)
                        if (fail_now[k]) begin
                            fail_mask[k] <= 1'b1;
                            trim[k]      <= 5'd16;
                        end else if (still[k])
                            trim[k] <= code_of(s_val + 5'd1);   // on to the next step
                    searching <= still;
                    if (still == 4'd0) begin
                        state <= S_IDLE;
                        cal   <= 1'b0;
                        done  <= 1'b1;
                    end else begin
                        s_val    <= s_val + 5'd1;
                        wait_cnt <= settle;
                        state    <= S_SETTLE;
                    end
                end
                default: state <= S_IDLE;
            endcase
        end
endmodule
