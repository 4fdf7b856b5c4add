// nosto_logic reset testbench

`timescale 1ns / 1ps

module nosto_logic_reset_tb;

    logic        clk32 = 1'b0;
    logic        rst_n = 1'b1;
    logic [15:0] code_hp = 16'd21845;
    logic [15:0] code_gp = 16'd40960;
    logic        clk_sc, clk_chop, pwm_hp, pwm_gp;
    logic [3:0]  outputs, unknown;

    nosto_logic dut (.*);

    always #15.625 clk32 = ~clk32;

    assign outputs = {clk_sc, clk_chop, pwm_hp, pwm_gp};

    initial begin
        unknown = '0;

        // Clock the unknown registers before reset
        repeat (3) @(negedge clk32);

        // Assert reset for four clk32 cycles
        rst_n = 1'b0;
        repeat (4) @(negedge clk32);

        // Watch every output from the end of reset over two chopper periods
        // Test bit by bit with ===, because $isunknown in this Icarus
        // reports known vectors as unknown.
        for (int sample = 0; sample < 256; sample++) begin
            if (sample == 1) rst_n = 1'b1;
            for (int i = 0; i < 4; i++)
                if (outputs[i] !== 1'b0 && outputs[i] !== 1'b1) unknown[i] = 1'b1;
            if (sample == 0 && outputs !== 4'b0000)
                $display("outputs not low during reset: %b", outputs);
            @(negedge clk32);
        end

        $display("unknown_outputs = %0d", $countones(unknown));
        $finish;
    end

endmodule
