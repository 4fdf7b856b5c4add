// nosto-clock clock divider and resistor modulators

`timescale 1ns / 1ps

module nosto_logic (
    input  logic        clk32,
    input  logic        rst_n,
    input  logic [15:0] code_hp,
    input  logic [15:0] code_gp,
    output logic        clk_sc,
    output logic        clk_chop,
    output logic        pwm_hp,
    output logic        pwm_gp
);

    logic [1:0] reset_sync;
    logic       reset_n;
    logic [5:0] count;
    logic [3:0] phase_next;
    logic       update;
    logic       clk_update;
    logic [4:0] level_hp, level_gp;
    logic       early_gp;

    // Release reset on a clk32 edge
    always_ff @(posedge clk32 or negedge rst_n)
        if (!rst_n) reset_sync <= 2'b00;
        else        reset_sync <= {reset_sync[0], 1'b1};

    assign reset_n = reset_sync[1];

    // Divide clk32
    always_ff @(posedge clk32 or negedge reset_n)
        if (!reset_n) count <= '0;
        else          count <= count + 6'd1;

    assign phase_next = count[3:0] + 4'd1;

    // Register the SC and chopper clocks
    // The capacitor charges in sixteenths 15 and 0 and dumps in 1 to 14, and the chopper turns
    // where the charge starts, every fourth cycle. R_hp's pulse edges fall on sixteenths 0 and 2
    // to 14 and R_gp's on falling clk32 edges, so no two of them and no SC phase edge coincide.
    always_ff @(posedge clk32 or negedge reset_n)
        if (!reset_n) begin
            clk_sc   <= 1'b0;
            clk_chop <= 1'b0;
        end else begin
            clk_sc <= phase_next != 4'd15 && phase_next != 4'd0;
            clk_chop <= clk_chop ^ (phase_next == 4'd15 && count[5:4] == 2'd3);
        end

    // Gate the modulator clock to the last sixteenth of each cycle
    // The levels load on the edge that starts sixteenth 15, so the new
    // level is in place when the pulse flip-flops see the cycle's first edge.
    assign update = (count[3:0] == 4'd14);

    nosto_clock_gate gate (
        .clk      (clk32),
        .enable   (update),
        .clk_gated(clk_update)
    );

    // Run one modulator per resistor
    nosto_modulator modulator_hp (
        .clk_update(clk_update),
        .reset_n   (reset_n),
        .code      (code_hp),
        .level     (level_hp)
    );

    nosto_modulator modulator_gp (
        .clk_update(clk_update),
        .reset_n   (reset_n),
        .code      (code_gp),
        .level     (level_gp)
    );

    // Register the pulses
    always_ff @(posedge clk32 or negedge reset_n)
        if (!reset_n) begin
            pwm_hp   <= 1'b0;
            early_gp <= 1'b0;
        end else begin
            pwm_hp   <= {1'b0, phase_next} < level_hp;
            early_gp <= {1'b0, phase_next} < level_gp;
        end

    // Delay R_gp's pulse by half a clk32 period
    always_ff @(negedge clk32 or negedge reset_n)
        if (!reset_n) pwm_gp <= 1'b0;
        else          pwm_gp <= early_gp;

endmodule

module nosto_modulator (
    input  logic        clk_update,
    input  logic        reset_n,
    input  logic [15:0] code,
    output logic [4:0]  level
);

    logic [11:0] accumulator;
    logic [12:0] sum;

    assign sum = {1'b0, accumulator} + {1'b0, code[11:0]};

    // Add the fraction and carry into the level
    always_ff @(posedge clk_update or negedge reset_n)
        if (!reset_n) begin
            accumulator <= '0;
            level       <= '0;
        end else begin
            accumulator <= sum[11:0];
            level       <= {1'b0, code[15:12]} + {4'b0, sum[12]};
        end

endmodule

module nosto_clock_gate (
    input  logic clk,
    input  logic enable,
    output logic clk_gated
);

`ifdef SYNTHESIS
    sky130_fd_sc_hd__dlclkp_1 latch_gate (
        .CLK (clk),
        .GATE(enable),
        .GCLK(clk_gated)
    );
`else
    logic enable_latched;

    // Hold the enable while clk is high
    always_latch
        if (!clk) enable_latched = enable;

    assign clk_gated = clk & enable_latched;
`endif

endmodule
