`timescale 1ps/1ps
// reset_tb: the Icarus reset test of igmara_logic (plain Icarus, no cocotb). clk (125 MHz) runs from time 0; the
// word input is unknown (X) and wclk stopped until WCLK_START clk cycles after the release (demux12 has no word
// before the strobe arrives), then wclk runs at 250 MHz and the word carries pseudo-random data. rst_n is unknown at
// time 0, low from 1 ps for 10 clk cycles, then released. Every output is checked for any X or Z bit at three instants (after
// 3 cycles in reset, on the last cycle of reset, 50 cycles after the release) and then on every cycle of two rounds
// of APB reads (one before wclk starts, one after it has run 100 cycles): each register of the map (0x000 to
// 0x040) and the 64 margin-map entries, each a read transfer waiting for pready, prdata and pslverr checked at the
// transfer's last cycle. Prints each unknown output, `reads_checked = N` and `unknown_outputs = N`, the count of
// output ports with an unknown bit at any instant.
module reset_tb;
    reg clk = 1'b0, wclk = 1'b0, rst_n = 1'bx;
    initial #1 rst_n = 1'b0;     // unknown at power-up, then low (a falling edge that every reset input sees)
    localparam int WCLK_START = 500;
    integer cyc = 0;
    always @(posedge clk) if (rst_n) cyc <= cyc + 1;
    reg [7:0] word = 8'hxx;
    reg wclk_on = 1'b0;
    reg psel = 1'b0, penable = 1'b0, pwrite = 1'b0;
    reg [11:0] paddr = 12'd0;
    reg [31:0] pwdata = 32'd0;
    wire [31:0] prdata;
    wire pready, pslverr;
    wire [5:0] vref_code, dly_code;
    wire [2:0] dfe_code;
    wire [4:0] trim0, trim1, trim2, trim3;
    wire cal, odt_en;
    wire [1:0] pat_sel;

    igmara_logic dut (
        .clk(clk), .rst_n(rst_n), .word(word), .wclk(wclk),
        .psel(psel), .penable(penable), .pwrite(pwrite), .paddr(paddr), .pwdata(pwdata),
        .prdata(prdata), .pready(pready), .pslverr(pslverr),
        .vref_code(vref_code), .dly_code(dly_code), .dfe_code(dfe_code),
        .trim0(trim0), .trim1(trim1), .trim2(trim2), .trim3(trim3), .cal(cal), .odt_en(odt_en),
        .pat_sel(pat_sel)
    );

    always #4000 clk = ~clk;
    initial begin
        wait (wclk_on);
        #1300;
        word = 8'h5A;
        forever #2000 wclk = ~wclk;
    end
    always @(posedge wclk) word <= #100 {word[6:0], word[7] ^ word[5] ^ word[4] ^ word[3]};

    reg [13:0] bad = 14'd0;   // one bit an output port
    task check;
        begin
            if ((^prdata) === 1'bx)    bad[0]  = 1'b1;
            if ((^pready) === 1'bx)    bad[1]  = 1'b1;
            if ((^pslverr) === 1'bx)   bad[2]  = 1'b1;
            if ((^vref_code) === 1'bx) bad[3]  = 1'b1;
            if ((^dly_code) === 1'bx)  bad[4]  = 1'b1;
            if ((^dfe_code) === 1'bx)  bad[5]  = 1'b1;
            if ((^trim0) === 1'bx)     bad[6]  = 1'b1;
            if ((^trim1) === 1'bx)     bad[7]  = 1'b1;
            if ((^trim2) === 1'bx)     bad[8]  = 1'b1;
            if ((^trim3) === 1'bx)     bad[9]  = 1'b1;
            if ((^cal) === 1'bx)       bad[10] = 1'b1;
            if ((^odt_en) === 1'bx)    bad[11] = 1'b1;
            if ((^pat_sel) === 1'bx)   bad[12] = 1'b1;
        end
    endtask

    // one APB read: setup phase, access phase until pready (at most 8 cycles), outputs checked on every cycle
    integer reads = 0;
    task apb_read(input [11:0] a);
        integer w;
        begin
            @(posedge clk);
            #100 psel = 1'b1; penable = 1'b0; pwrite = 1'b0; paddr = a;
            #1000 check;
            @(posedge clk);
            #100 penable = 1'b1;
            w = 0;
            #1000 check;
            while (pready !== 1'b1 && w < 8) begin
                @(posedge clk);
                #1100 check;
                w = w + 1;
            end
            if (pready !== 1'b1) bad[1] = 1'b1;
            if ((^prdata) === 1'bx) begin
                bad[0] = 1'b1;
                $display("unknown read: 0x%03h reads %h", a, prdata);
            end
            if ((^pslverr) === 1'bx) bad[2] = 1'b1;
            reads = reads + 1;
            @(posedge clk);
            #100 psel = 1'b0; penable = 1'b0;
        end
    endtask
    task read_all;
        integer k;
        begin
            for (k = 0; k <= 16; k = k + 1) apb_read(k * 4);
            for (k = 0; k < 64; k = k + 1) apb_read(12'h100 + k * 4);
        end
    endtask

    integer n, i;
    initial begin
        repeat (3) @(posedge clk);
        #1000 check;
        repeat (6) @(posedge clk);
        #1000 check;
        @(posedge clk);
        #100 rst_n = 1'b1;
        repeat (50) @(posedge clk);
        #1000 check;
        read_all;
        wait (cyc >= WCLK_START);
        if (reads != 81) $display("the first round of reads ran past WCLK_START");
        wclk_on = 1'b1;
        repeat (100) @(posedge clk);
        #1000 check;
        read_all;
        n = 0;
        for (i = 0; i < 13; i = i + 1) if (bad[i]) n = n + 1;
        if (bad[0])  $display("unknown output: prdata");
        if (bad[1])  $display("unknown output: pready");
        if (bad[2])  $display("unknown output: pslverr");
        if (bad[3])  $display("unknown output: vref_code");
        if (bad[4])  $display("unknown output: dly_code");
        if (bad[5])  $display("unknown output: dfe_code");
        if (bad[6])  $display("unknown output: trim0");
        if (bad[7])  $display("unknown output: trim1");
        if (bad[8])  $display("unknown output: trim2");
        if (bad[9])  $display("unknown output: trim3");
        if (bad[10]) $display("unknown output: cal");
        if (bad[11]) $display("unknown output: odt_en");
        if (bad[12]) $display("unknown output: pat_sel");
        $display("outputs_checked = 13");
        $display("reads_checked = %0d", reads);
        $display("unknown_outputs = %0d", n);
        $finish;
    end
endmodule
