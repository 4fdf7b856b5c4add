// nosto_logic modulator testbench

`timescale 1ns / 1ps

module nosto_logic_tb;

    localparam int Cycles = 4096;

    logic        clk32 = 1'b0;
    logic        rst_n = 1'b0;
    logic [15:0] code_hp, code_gp;
    logic        clk_sc, clk_chop, pwm_hp, pwm_gp;

    nosto_logic dut (.*);

    always #15.625 clk32 = ~clk32;

    logic [1:0] pwm, pwm_last;
    int         level [2];
    int         high [2], bad_edges [2], bad_start [2], bad_width [2];
    int         rises [2], falls [2], width [2];
    int         sc_rises, chop_rises, bad_sc, unknown;
    logic       sc_last, chop_last;

    assign pwm = {pwm_gp, pwm_hp};

    // Sample every output once in each clk32 period
    // The posedge outputs are read on the falling edge, and pwm_gp, which
    // changes on that edge, 1 ns after it. Reduce with XOR to find X and Z,
    // because $isunknown in this Icarus reports known vectors as unknown.
    task automatic sample(input int sixteenth);
        @(negedge clk32);
        #1;
        if ((^{clk_sc, clk_chop, pwm_hp, pwm_gp}) === 1'bx) unknown++;
        if ((clk_sc === 1'b1) != (sixteenth >= 1 && sixteenth <= 14)) bad_sc++;
        if (clk_chop !== chop_last && sixteenth != 15) bad_sc++;
        if (sc_last === 1'b0 && clk_sc === 1'b1) sc_rises++;
        if (chop_last === 1'b0 && clk_chop === 1'b1) chop_rises++;
        for (int i = 0; i < 2; i++) begin
            if (pwm[i] === 1'b1) begin
                high[i]++;
                width[i]++;
            end
            if (pwm_last[i] === 1'b0 && pwm[i] === 1'b1) rises[i]++;
            if (pwm_last[i] === 1'b1 && pwm[i] === 1'b0) falls[i]++;
            if (sixteenth == 0 && level[i] > 0 && pwm[i] !== 1'b1) bad_start[i]++;
        end
        sc_last = clk_sc;
        chop_last = clk_chop;
        pwm_last = pwm;
    endtask

    initial begin
        if (!$value$plusargs("code_hp=%d", code_hp)) $fatal(1, "missing +code_hp");
        if (!$value$plusargs("code_gp=%d", code_gp)) $fatal(1, "missing +code_gp");
        level[0] = code_hp[15:12];
        level[1] = code_gp[15:12];
        sc_rises = 0; chop_rises = 0; bad_sc = 0; unknown = 0;
        for (int i = 0; i < 2; i++) begin
            high[i] = 0; bad_edges[i] = 0; bad_start[i] = 0; bad_width[i] = 0;
        end

        // Reset for a few cycles
        repeat (5) @(negedge clk32);
        rst_n = 1'b1;

        // Skip two 2 MHz cycles and stop on the last sixteenth, where clk_sc falls
        repeat (2) begin
            while (clk_sc !== 1'b1) @(negedge clk32);
            while (clk_sc !== 1'b0) @(negedge clk32);
        end
        sc_last = clk_sc;
        chop_last = clk_chop;
        pwm_last = pwm;

        // Check the whole pattern cycle by cycle
        for (int cycle = 0; cycle < Cycles; cycle++) begin
            for (int i = 0; i < 2; i++) begin
                rises[i] = 0; falls[i] = 0; width[i] = 0;
            end
            for (int sixteenth = 0; sixteenth < 16; sixteenth++) sample(sixteenth);
            for (int i = 0; i < 2; i++) begin
                if (rises[i] != 1 || falls[i] != 1) bad_edges[i]++;
                if (width[i] != level[i] && width[i] != level[i] + 1) bad_width[i]++;
            end
        end

        // Report
        $display("cycles = %0d", Cycles);
        $display("hp.code = %0d", code_hp);
        $display("hp.high = %0d", high[0]);
        $display("hp.bad_edges = %0d", bad_edges[0]);
        $display("hp.bad_start = %0d", bad_start[0]);
        $display("hp.bad_width = %0d", bad_width[0]);
        $display("gp.code = %0d", code_gp);
        $display("gp.high = %0d", high[1]);
        $display("gp.bad_edges = %0d", bad_edges[1]);
        $display("gp.bad_start = %0d", bad_start[1]);
        $display("gp.bad_width = %0d", bad_width[1]);
        $display("sc_rises = %0d", sc_rises);
        $display("chop_rises = %0d", chop_rises);
        $display("bad_sc = %0d", bad_sc);
        $display("unknown = %0d", unknown);
        $finish;
    end

endmodule
