// nosto-clock real-number model
//
// The ring, the divider and the integrator in real numbers around the product RTL, which makes
// the real pulse trains. Every parameter is a figure of the block simulations at one corner and
// temperature (scripts/extract.tcl), loaded by the testbench before time zero.
//
// Between two clk32 edges every switch holds, so the divider is a linear node:
//
//     C dvf/dt = (vg - vf)/R_in - sel_hp G_hp vf + sel_gp G_gp (vdd - vf)
//
// with C = C_vf, plus Cs while the capacitor sits on vf. Each step is solved exactly as an
// exponential. The switched capacitor shares its charge with vf when clk_sc rises, and each
// resistor pulse adds, where it ends, the edge charge of its width in sixteenths: the edge charge
// moves where a pulse ends with the other branch's pulse or with an SC phase, so it is a table. The integrator keeps the voltage across
// C_int and an OTA of finite gain with its chopped offset:
//
//     C_int d(vctl - vg)/dt = -(vf - vg)/R_in
//     vg = vref + offset +- offset_chop - (vctl - vctl_offset)/gain
//
// The ring runs at f(vctl), interpolated in the ring bench's table.

`timescale 1ns / 1fs

// Divider and integrator
module nosto_analog_model (
    input  logic clk32,
    input  logic clk_sc,
    input  logic clk_chop,
    input  logic pwm_hp,
    input  logic pwm_gp
);

    // Parameters, set by the testbench
    real vdd;              // V, supply
    real c_vf;             // F, vf to ground with every switch open (C_filt and wiring)
    real c_s;              // F, switched capacitor: its packet over (vdd - vf)
    real g_hp;             // S, R_hp branch with its switch on
    real g_gp;             // S, R_gp branch with its switch on
    real edge_hp [2:14];   // C, into vf for each R_hp pulse of n sixteenths, beyond its conductance
    real edge_gp [2:14];   // C, into vf for each R_gp pulse of n sixteenths, beyond its conductance
    real r_in;             // ohm, integrator input resistor
    real c_int;            // F, integrating capacitor
    real gain;             // OTA DC gain
    real vref;             // V, reference
    real offset;           // V, residual offset of the virtual ground after chopping
    real offset_chop;      // V, the part that changes sign with clk_chop
    real vctl_offset;      // V, vctl at which the offset was taken

    // State
    real vf;               // V
    real across;           // V, vctl - vg, held on C_int
    real t_last;           // ns
    real charge;           // V s, integral of vf - vg, the open-loop bench's figure
    logic on_sc, on_hp, on_gp, on_chop;
    int   width_hp, width_gp;  // clk32 periods of the pulse so far

    // Charge into C_int, counted in C
    real charge_coulomb;

    function automatic real ground_base();
        return vref + offset + (on_chop ? offset_chop : -offset_chop) + vctl_offset / gain;
    endfunction

    // vctl from the charge on C_int: vctl - vg = across, vg = base - vctl/gain
    function automatic real vctl();
        return (across + ground_base()) / (1.0 + 1.0 / gain);
    endfunction

    function automatic real vg();
        return ground_base() - vctl() / gain;
    endfunction

    // Advance from t_last to now with the switches as they were
    task automatic advance();
        real dt, c, g, i0, v_end, tau, decay, ground, q;
        dt = ($realtime - t_last) * 1e-9;
        if (dt > 0.0) begin
            ground = vg();
            c = c_vf + (on_sc ? c_s : 0.0);
            g = 1.0 / r_in + (on_hp ? g_hp : 0.0) + (on_gp ? g_gp : 0.0);
            i0 = ground / r_in + (on_gp ? g_gp * vdd : 0.0);
            v_end = i0 / g;
            tau = c / g;
            decay = $exp(-dt / tau);
            // integral of vf - vg over the step
            q = (v_end - ground) * dt + (vf - v_end) * tau * (1.0 - decay);
            vf = v_end + (vf - v_end) * decay;
            charge = charge + q;
            charge_coulomb = charge_coulomb + q / r_in;
            across = across - q / r_in / c_int;
        end
        t_last = $realtime;
    endtask

    // Charge into vf, spread over the node as it stands
    task automatic inject(input real q);
        vf = vf + q / (c_vf + (on_sc ? c_s : 0.0));
    endtask

    initial begin
        t_last = 0.0;
        charge = 0.0;
        charge_coulomb = 0.0;
        on_sc = 1'b0; on_hp = 1'b0; on_gp = 1'b0; on_chop = 1'b0;
    end

    // Between switch events the node is linear and each step exact, so the clock itself needs no
    // step: vg moves by under a nanovolt in the longest step, eight clk32 periods.

    // The capacitor, charged to vdd while clk_sc is low, shares with vf while it is high
    always @(clk_sc) begin
        advance();
        if (clk_sc === 1'b1 && !on_sc) begin
            vf = (c_vf * vf + c_s * vdd) / (c_vf + c_s);
            on_sc = 1'b1;
        end else if (clk_sc !== 1'b1) begin
            on_sc = 1'b0;
        end
    end

    // Count each pulse's periods on the clock edges inside it: the pulses change just after the
    // clock's rising edge, so an edge that sees a pulse high closes one of its periods
    always @(posedge clk32) begin
        if (pwm_hp === 1'b1) width_hp++;
        if (pwm_gp === 1'b1) width_gp++;
    end

    function automatic real edge_charge(input int width, input bit hp);
        int n;
        n = width < 2 ? 2 : (width > 14 ? 14 : width);
        return hp ? edge_hp[n] : edge_gp[n];
    endfunction

    always @(pwm_hp) begin
        advance();
        if (pwm_hp === 1'b1) width_hp = 0;
        else if (on_hp) inject(edge_charge(width_hp, 1'b1));
        on_hp = (pwm_hp === 1'b1);
    end

    always @(pwm_gp) begin
        advance();
        if (pwm_gp === 1'b1) width_gp = 0;
        else if (on_gp) inject(edge_charge(width_gp, 1'b0));
        on_gp = (pwm_gp === 1'b1);
    end

    // The chopper flips the offset's sign; C_int holds vctl - vg, so vctl follows vg's step
    always @(clk_chop) begin
        advance();
        on_chop = (clk_chop === 1'b1);
    end

endmodule

// Ring: frequency against vctl at one bank and temperature
module nosto_ring_model (
    input  logic enable,
    output logic clk
);

    // Table of the ring bench, set by the testbench, vctl rising
    real table_v [0:63];
    real table_f [0:63];
    int  points;
    real vctl;             // V, written by the top level before each half period

    logic halted = 1'b0;         // never rises: a stopped ring waits on it for $finish

    initial points = 0;

    // Piecewise-linear in the table, straight on past its ends
    function automatic real frequency(input real v);
        int i;
        i = 0;
        while (i < points - 2 && v > table_v[i + 1]) i++;
        return table_f[i] + (table_f[i + 1] - table_f[i]) * (v - table_v[i]) / (table_v[i + 1] - table_v[i]);
    endfunction

    // vctl at a frequency, for presets
    function automatic real control(input real f);
        int i;
        i = 0;
        while (i < points - 2 && f > table_f[i + 1]) i++;
        return table_v[i] + (table_v[i + 1] - table_v[i]) * (f - table_f[i]) / (table_f[i + 1] - table_f[i]);
    endfunction

    initial clk = 1'b0;

    // Runs once the table is loaded; a frequency under 1 MHz stops the run, since the table
    // cannot hold it
    always begin
        real f;
        wait (enable === 1'b1 && points >= 2 && vctl > 0.0);
        f = frequency(vctl);
        if (!(f > 1e6)) begin
            $display("FATAL ring model: %g Hz at vctl %g V", f, vctl);
            $finish(1);
            @(posedge halted);
        end
        #(0.5e9 / f) clk = ~clk;
    end

endmodule

// The macro: ring, logic, divider and integrator
// With bench_clock_enable high a bench clock takes the ring's place, for the open-loop bench.
module nosto_model (
    input  logic        rst_n,
    input  logic [15:0] code_hp,
    input  logic [15:0] code_gp,
    input  logic        bench_clock_enable,
    input  logic        bench_clock,
    output logic        clk_out
);

    logic ring_clock;
    logic clk_sc, clk_chop, pwm_hp, pwm_gp;

    assign clk_out = bench_clock_enable ? bench_clock : ring_clock;

    nosto_logic logic_block (
        .clk32   (clk_out),
        .rst_n   (rst_n),
        .code_hp (code_hp),
        .code_gp (code_gp),
        .clk_sc  (clk_sc),
        .clk_chop(clk_chop),
        .pwm_hp  (pwm_hp),
        .pwm_gp  (pwm_gp)
    );

    nosto_analog_model analog (
        .clk32   (clk_out),
        .clk_sc  (clk_sc),
        .clk_chop(clk_chop),
        .pwm_hp  (pwm_hp),
        .pwm_gp  (pwm_gp)
    );

    nosto_ring_model ring (
        .enable(!bench_clock_enable),
        .clk   (ring_clock)
    );

    // The ring sees vctl as it stands at each of its rising edges
    always @(posedge ring_clock or bench_clock_enable) begin
        analog.advance();
        ring.vctl = analog.vctl();
    end

endmodule
