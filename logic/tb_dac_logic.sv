// Self-checking bench of dac_logic against a reference model of the input register,
// the enable synchroniser and the two thermometer decoders.
//
// The reference counts rising CLK edges since EN rose: the register is held at zero
// until the second of them has passed, and from the third on it takes D. Outputs are
// checked 1 ns before every rising edge and 1 ns after every EN edge. The bench prints
// "failures = N" and, from the reset test at its start, "reset_unknowns = N".
`timescale 1ns / 1ps

module tb_dac_logic;

    logic        CLK = 1'b0;
    logic        EN;
    logic [7:0]  D;
    wire  [14:0] THM;
    wire  [14:0] THL;

    dac_logic dut (.CLK(CLK), .EN(EN), .D(D), .THM(THM), .THL(THL));

    // reference model
    int          edges_since_enable;   // rising edges seen with EN high
    logic [7:0]  ref_code;
    int          failures = 0;
    int          checks = 0;

    function automatic logic [14:0] thermometer(input logic [3:0] nibble);
        // nibble ones from the bottom
        return 15'((16'h1 << nibble) - 16'h1);
    endfunction

    always @(negedge EN) begin
        edges_since_enable = 0;
        ref_code = 8'd0;
    end

    always @(posedge CLK) begin
        if (EN) begin
            // the register loads on the edge after the synchroniser's second
            if (edges_since_enable >= 2)
                ref_code = D;
            if (edges_since_enable < 2)
                edges_since_enable = edges_since_enable + 1;
        end
    end

    task automatic check(input string where);
        logic [14:0] want_m, want_l;
        want_m = thermometer(ref_code[7:4]);
        want_l = thermometer(ref_code[3:0]);
        checks++;
        if (THM !== want_m || THL !== want_l) begin
            failures++;
            if (failures <= 20)
                $display("FAIL %s at %0t: code %0d, THM %b (want %b), THL %b (want %b)",
                         where, $time, ref_code, THM, want_m, THL, want_l);
        end
    endtask

    // 100 MHz clock
    always #5 CLK = ~CLK;

    task automatic cycle(input logic [7:0] code);
        // D changes 2 ns after the falling edge, well clear of the rising one
        @(negedge CLK);
        #2 D = code;
        @(posedge CLK);
        #4 check("code");
    endtask

    int unknowns;
    int seed = 1;

    initial begin
        // reset test: D and the state start unknown, EN goes low
        D = 8'bx;
        EN = 1'b0;
        #1;
        unknowns = 0;
        for (int i = 0; i < 15; i++) begin
            if (THM[i] !== 1'b0 && THM[i] !== 1'b1) unknowns++;
            if (THL[i] !== 1'b0 && THL[i] !== 1'b1) unknowns++;
        end
        $display("reset_unknowns = %0d", unknowns);
        edges_since_enable = 0;
        ref_code = 8'd0;
        check("reset");

        // release: the first loaded code must wait for the synchroniser
        #20 D = 8'd255;
        @(negedge CLK) EN = 1'b1;
        #1 check("enable rise");
        repeat (4) cycle(8'd255);

        // every code, walked up and down
        for (int code = 0; code < 256; code++) cycle(8'(code));
        for (int code = 255; code >= 0; code--) cycle(8'(code));

        // back-to-back codes: full-scale jumps and random codes on every edge
        repeat (20) begin
            cycle(8'd0);
            cycle(8'd255);
        end
        repeat (500) cycle(8'($urandom(seed)));

        // EN sequences: low for a fraction of a period, then for several; each time the
        // outputs go to zero at once and the code returns on the third edge
        for (int hold = 1; hold <= 3; hold++) begin
            repeat (3) cycle(8'd170);
            #1 EN = 1'b0;
            #1 check("enable fall");
            #(hold * 7 + 1) EN = 1'b1;
            #1 check("enable rise");
            repeat (5) cycle(8'd85);
        end
        // EN rising just after a rising edge, then falling again before the register loads
        @(posedge CLK) #0.5 EN = 1'b0;
        #2 EN = 1'b1;
        @(posedge CLK) #1 check("short enable");
        @(posedge CLK) #1 EN = 1'b0;
        #1 check("enable fall before load");
        #3 EN = 1'b1;
        repeat (6) cycle(8'd201);

        $display("checks = %0d", checks);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
