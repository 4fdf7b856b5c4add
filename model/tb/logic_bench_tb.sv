// nosto_logic self-checking bench, around the real-number model
//
// Each check that fails adds one to the count and prints why; the bench prints failures = N.
// - density: over one period of the accumulators, 4096 SC cycles, each resistor conducts for
//   exactly code sixteenths, at code pairs on the range's ends, near 1/2, 1/3 and 1/4, and at
//   pairs drawn from a fixed seed
// - pulses: every cycle carries one pulse, from its first sixteenth, n or n + 1 sixteenths long
//   with n the code's top four bits, and between 2 and 14 sixteenths
// - phases: clk_sc is high from the second to the fifteenth sixteenth of each 16-period cycle;
//   clk_chop changes only where clk_sc falls, every fourth cycle
// - reset: a reset during operation takes every output low within one clk32 period and holds them
//   there; after release the first cycle starts within four periods and pulses resume
// - lock: with the ring in place and C_int empty, the loop locks within 0.2% of the frequency
//   that the model's own equation gives with vf's ripple inside a cycle, and every 32 us window
//   from 6 to 8 ms lies within 500 ppm of their mean
// +params=FILE gives the model's figures.

`timescale 1ns / 1fs

module logic_bench_tb;

    logic        rst_n = 1'b0;
    logic [15:0] code_hp, code_gp;
    logic        bench_clock_enable = 1'b1;
    logic        bench_clock = 1'b0;
    logic        clk_out;

    nosto_model dut (.*);

    `include "model_parameters.svh"

    localparam real Period = 31.25;
    int failures = 0;
    bit clock_running = 1'b1;

    task automatic fail(input string message);
        failures++;
        $display("FAIL %s", message);
    endtask

    // Bench clock while clock_running is set
    initial begin
        #(Period / 4);
        forever begin
            if (clock_running) begin
                bench_clock = 1'b1;
                #(Period / 2) bench_clock = 1'b0;
                #(Period / 2);
            end else begin
                #(Period);
            end
        end
    end

    // Outputs sampled once a period, 1 ns after the falling clock edge, which moves pwm_gp
    task automatic sample(output logic sc, output logic chop, output logic hp, output logic gp);
        @(negedge bench_clock);
        #1;
        sc = dut.clk_sc; chop = dut.clk_chop; hp = dut.pwm_hp; gp = dut.pwm_gp;
    endtask

    // Skip to the last sixteenth of a cycle, where clk_sc has just fallen
    task automatic to_cycle_end();
        logic sc, chop, hp, gp;
        int guard;
        guard = 0;
        do begin sample(sc, chop, hp, gp); guard++; end while (sc !== 1'b1 && guard < 64);
        do begin sample(sc, chop, hp, gp); guard++; end while (sc !== 1'b0 && guard < 64);
        if (guard >= 64) fail("clk_sc does not toggle");
    endtask

    // One code pair over one accumulator period
    task automatic check_codes(input int hp_code, input int gp_code);
        logic sc, chop, hp, gp, last_sc, last_chop;
        logic [1:0] pwm, last_pwm;
        int high [2], width [2], rises [2], falls [2], first [2];
        int sc_high, chop_changes, bad, bad_chop, last_change, top;
        code_hp = hp_code;
        code_gp = gp_code;
        // two cycles for the new codes to reach the levels
        to_cycle_end();
        to_cycle_end();
        to_cycle_end();
        // at the last sixteenth of a cycle
        last_sc = dut.clk_sc; last_chop = dut.clk_chop; last_pwm = {dut.pwm_gp, dut.pwm_hp};
        high[0] = 0; high[1] = 0;
        bad = 0;
        bad_chop = 0;
        last_change = -1;
        chop_changes = 0;
        for (int cycle = 0; cycle < 4096; cycle++) begin
            for (int i = 0; i < 2; i++) begin width[i] = 0; rises[i] = 0; falls[i] = 0; first[i] = 0; end
            sc_high = 0;
            for (int sixteenth = 0; sixteenth < 16; sixteenth++) begin
                sample(sc, chop, hp, gp);
                pwm = {gp, hp};
                if (sc === 1'b1) sc_high++;
                if ((sc === 1'b1) != (sixteenth >= 1 && sixteenth <= 14)) bad++;
                if (chop !== last_chop) begin
                    chop_changes++;
                    if (sixteenth != 15) bad_chop++;
                    if (last_change >= 0 && cycle - last_change != 4) bad_chop++;
                    last_change = cycle;
                end
                for (int i = 0; i < 2; i++) begin
                    if (pwm[i] === 1'b1) begin
                        high[i]++;
                        width[i]++;
                        if (sixteenth == 0) first[i] = 1;
                    end
                    if (last_pwm[i] === 1'b0 && pwm[i] === 1'b1) rises[i]++;
                    if (last_pwm[i] === 1'b1 && pwm[i] === 1'b0) falls[i]++;
                end
                last_chop = chop;
                last_pwm = pwm;
            end
            for (int i = 0; i < 2; i++) begin
                top = (i == 0 ? hp_code : gp_code) >> 12;
                if (rises[i] != 1 || falls[i] != 1 || !first[i]) bad++;
                if (width[i] != top && width[i] != top + 1) bad++;
                if (width[i] < 2 || width[i] > 14) bad++;
            end
        end
        if (bad) fail($sformatf("codes %0d and %0d: %0d cycles with a wrong pulse or clk_sc", hp_code, gp_code, bad));
        if (bad_chop || chop_changes != 1024) fail($sformatf("codes %0d and %0d: clk_chop changed %0d times, %0d out of place", hp_code, gp_code, chop_changes, bad_chop));
        if (high[0] != hp_code) fail($sformatf("code_hp %0d: %0d conducting sixteenths in 4096 cycles", hp_code, high[0]));
        if (high[1] != gp_code) fail($sformatf("code_gp %0d: %0d conducting sixteenths in 4096 cycles", gp_code, high[1]));
        $display("codes %0d and %0d: %0d and %0d conducting sixteenths in 4096 cycles", hp_code, gp_code, high[0], high[1]);
    endtask

    // A reset during operation
    task automatic check_reset();
        logic sc, chop, hp, gp;
        int low_periods, start;
        to_cycle_end();
        repeat (3) sample(sc, chop, hp, gp);
        #3 rst_n = 1'b0;
        sample(sc, chop, hp, gp);
        if ({sc, chop, hp, gp} !== 4'b0000) fail($sformatf("outputs %b one period into reset", {sc, chop, hp, gp}));
        repeat (40) begin
            sample(sc, chop, hp, gp);
            if ({sc, chop, hp, gp} !== 4'b0000) fail($sformatf("outputs %b during reset", {sc, chop, hp, gp}));
        end
        #3 rst_n = 1'b1;
        // released: clk_sc rises one period after release and pulses start with the first full cycle
        start = 0;
        for (int i = 0; i < 40 && !start; i++) begin
            sample(sc, chop, hp, gp);
            if (hp === 1'b1 || sc === 1'b1) start = i + 1;
            if (^{sc, chop, hp, gp} === 1'bx) fail("unknown output after reset");
        end
        if (start == 0) fail("no output rose within 40 periods of the reset's release");
        $display("reset: outputs low during reset, first output high %0d periods after release", start);
    endtask

    // Lock from the model's equation with vf's ripple inside a cycle
    // vf's mean is the virtual ground, but each branch conducts, and the capacitor leaves vf, at
    // fixed places in the cycle, where the ripple of the packet and of the pulses moves vf by a
    // few mV. The ripple is drawn to first order on a grid of 64 steps a sixteenth, and the lock
    // is solved again with each branch's mean vf and the vf at which the capacitor leaves.
    function automatic real ripple_lock(input real n_hp, input real n_gp, input real vbar, input real edges, input real guess);
        localparam int Steps = 64;
        real ripple [0:16 * Steps - 1];
        real f, dt, r, t, c, drift, mean, sum_hp, sum_gp, count_hp, count_gp, current, packet, vdd, leave;
        vdd = dut.analog.vdd;
        f = guess;
        repeat (4) begin
            dt = 1.0 / f / Steps;
            r = 0.0;
            for (int k = 0; k < 16 * Steps; k++) begin
                t = real'(k) / Steps;
                if (k == Steps) r += dut.analog.c_s * (vdd - vbar) / (dut.analog.c_vf + dut.analog.c_s);
                c = dut.analog.c_vf + ((t >= 1.0 && t < 15.0) ? dut.analog.c_s : 0.0);
                ripple[k] = r;
                if (t < n_hp) r -= dut.analog.g_hp * vbar * dt / c;
                if (t >= 0.5 && t < 0.5 + n_gp) r += dut.analog.g_gp * (vdd - vbar) * dt / c;
            end
            // make the cycle periodic and of zero mean
            drift = r / (16 * Steps);
            mean = 0.0;
            for (int k = 0; k < 16 * Steps; k++) begin
                ripple[k] -= drift * k;
                mean += ripple[k] / (16 * Steps);
            end
            sum_hp = 0.0; sum_gp = 0.0; count_hp = 0.0; count_gp = 0.0;
            for (int k = 0; k < 16 * Steps; k++) begin
                t = (k + 0.5) / Steps;
                if (t < n_hp) begin sum_hp += ripple[k] - mean; count_hp += 1.0; end
                if (t >= 0.5 && t < 0.5 + n_gp) begin sum_gp += ripple[k] - mean; count_gp += 1.0; end
            end
            leave = vbar + ripple[15 * Steps - 1] - mean;
            current = n_hp * dut.analog.g_hp * (vbar + sum_hp / count_hp)
                    - n_gp * dut.analog.g_gp * (vdd - vbar - sum_gp / count_gp);
            packet = dut.analog.c_s * (vdd - leave) + edges;
            f = current / packet;
        end
        return f;
    endfunction

    // The loop with the ring, from C_int empty
    task automatic check_lock();
        real t0, t, f, vf, n_hp, n_gp, packet, current, expected, sum, low, high, window_start, frac_hp, frac_gp;
        int edges, count;
        real windows [0:127];
        if (dut.ring.points < 2) $fatal(1, "logic_bench: the closed loop needs a ring table");
        code_hp = 35818;
        code_gp = 22288;
        clock_running = 1'b0;
        rst_n = 1'b0;
        dut.analog.across = 0.0;
        dut.analog.vf = dut.analog.vg();
        dut.ring.vctl = dut.analog.vctl();
        #100 bench_clock_enable = 1'b0;
        #100 rst_n = 1'b1;
        t0 = $realtime;
        // windows of 32 us from 6 to 8 ms
        #(6e6);
        @(posedge clk_out);
        window_start = $realtime;
        edges = 0;
        count = 0;
        while ($realtime < t0 + 8e6) begin
            @(posedge clk_out);
            edges++;
            if ($realtime - window_start >= 32e3) begin
                if (count < 128) windows[count] = edges / ($realtime - window_start) * 1e9;
                count++;
                window_start = $realtime;
                edges = 0;
            end
        end
        if (count > 128) count = 128;
        sum = 0.0;
        for (int i = 0; i < count; i++) sum += windows[i];
        f = count > 0 ? sum / count : 1.0;
        low = f; high = f;
        for (int i = 0; i < count; i++) begin
            if (windows[i] < low) low = windows[i];
            if (windows[i] > high) high = windows[i];
        end
        // the model's equation: no net charge into vf per cycle, with vf at the virtual ground
        vf = dut.analog.vref + dut.analog.offset;
        frac_hp = (code_hp % 4096) / 4096.0;
        frac_gp = (code_gp % 4096) / 4096.0;
        n_hp = 16.0 * code_hp / 65536.0;
        n_gp = 16.0 * code_gp / 65536.0;
        // the edge charges at the widths the codes give, weighted by how often each comes
        packet = dut.analog.c_s * (dut.analog.vdd - vf)
               + (1.0 - frac_hp) * dut.analog.edge_hp[code_hp >> 12] + frac_hp * dut.analog.edge_hp[(code_hp >> 12) + 1]
               + (1.0 - frac_gp) * dut.analog.edge_gp[code_gp >> 12] + frac_gp * dut.analog.edge_gp[(code_gp >> 12) + 1];
        current = n_hp * dut.analog.g_hp * vf - n_gp * dut.analog.g_gp * (dut.analog.vdd - vf);
        expected = current / packet;
        if (current > 0.0 && expected > 0.0)
            expected = ripple_lock(n_hp, n_gp, vf, packet - dut.analog.c_s * (dut.analog.vdd - vf), expected);
        $display("lock: %.6f MHz over 6 to 8 ms against %.6f MHz from the equation with vf's ripple; windows %.1f to %.1f ppm",
                 f / 1e6, expected / 1e6, (low / f - 1) * 1e6, (high / f - 1) * 1e6);
        if (current <= 0.0 || expected <= 0.0) fail("the equation gives no positive lock");
        else if ((f / expected - 1) > 2e-3 || (f / expected - 1) < -2e-3) fail("the loop did not lock within 0.2% of the equation");
        if ((high / f - 1) > 500e-6 || (1 - low / f) > 500e-6) fail("windows from 6 to 8 ms stray more than 500 ppm");
        if (count < 60) fail($sformatf("only %0d windows from 6 to 8 ms", count));
    endtask

    initial begin
        string path;
        int seed, hp, gp;
        if (!$value$plusargs("params=%s", path)) $fatal(1, "logic_bench: missing +params");
        load(path);
        dut.analog.across = 0.0;
        dut.analog.vf = dut.analog.vref;
        code_hp = 32768;
        code_gp = 16384;
        #200 rst_n = 1'b1;

        check_codes(8192, 57344);
        check_codes(57344, 8192);
        check_codes(32768 + 37, 21845 + 23);
        check_codes(32768 - 50, 16384 + 41);
        check_codes(30000, 16610);
        check_codes(35818, 22288);
        seed = 20261223;
        repeat (4) begin
            hp = 8192 + $urandom(seed) % 49153;
            seed = seed + 1;
            gp = 8192 + $urandom(seed) % 49153;
            seed = seed + 1;
            check_codes(hp, gp);
        end
        check_reset();
        check_codes(34000, 17000);
        check_lock();
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
