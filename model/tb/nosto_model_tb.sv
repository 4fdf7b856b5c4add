// nosto-clock model runs
//
// +params=FILE     the block figures at one corner and temperature (scripts/extract.tcl writes it)
// +code_hp=N +code_gp=N
//
// Open loop (+frequency=HZ +vf_start=V): a bench clock in the ring's place, as in the
// transistors' open-loop bench. Reset releases at 200 ns with vf at vf_start and C_int empty, and
// the window runs from the second fall of clk_sc over 16 SC cycles. Prints vf_start, vf_end and
// charge, the integral of vf - vg over the window.
//
// Closed loop (+run_us=T): the ring from vctl at +preset_hz (or C_int empty with +power_up),
// vf at the virtual ground. Prints the frequency of each +window_us window (default 32) and the
// mean frequency from +average_from_us to the end. +reset_at_us and +reset_for_us assert reset
// once during the run.

`timescale 1ns / 1fs

module nosto_model_tb;

    logic        rst_n = 1'b0;
    logic [15:0] code_hp, code_gp;
    logic        bench_clock_enable = 1'b0;
    logic        bench_clock = 1'b0;
    logic        clk_out;

    nosto_model dut (.*);

    string path;
    real   frequency, vf_start, preset_hz, run_us, window_us, average_from_us;
    real   reset_at_us, reset_for_us;
    int    power_up;

    `include "model_parameters.svh"

    // Open-loop bench clock, first rise a quarter period in
    task automatic open_loop();
        real period, t_start, q_start;
        int falls;
        period = 1e9 / frequency;
        bench_clock_enable = 1'b1;
        dut.analog.vf = vf_start;
        dut.analog.across = 0.0;
        fork
            begin
                #(period / 4.0);
                forever begin
                    bench_clock = 1'b1;
                    #(period / 2.0) bench_clock = 1'b0;
                    #(period / 2.0);
                end
            end
        join_none
        #200 rst_n = 1'b1;

        // window from the second fall of clk_sc, sampled just after the edges settle
        repeat (2) @(negedge dut.clk_sc);
        #0.001 dut.analog.advance();
        t_start = $realtime;
        $display("vf_start = %.9f", dut.analog.vf);
        q_start = dut.analog.charge;
        repeat (16) @(negedge dut.clk_sc);
        #0.001 dut.analog.advance();
        $display("vf_end = %.9f", dut.analog.vf);
        $display("charge = %.9e", dut.analog.charge - q_start);
        $display("window_ns = %.6f", $realtime - t_start);
    endtask

    // Closed loop with window frequencies
    task automatic closed_loop();
        real vctl, t_first, t_edge, t_window, t_average, end_ns, window_ns, average_ns;
        int edges, average_edges;
        bit averaging;
        if (dut.ring.points < 2) $fatal(1, "model: the closed loop needs a ring table of two points or more");
        if (power_up) begin
            dut.analog.across = 0.0;
        end else begin
            vctl = dut.ring.control(preset_hz);
            dut.analog.across = 0.0;
            // vctl - vg at that vctl
            dut.analog.across = vctl - (dut.analog.ground_base() - vctl / dut.analog.gain);
        end
        dut.analog.vf = dut.analog.vg();
        dut.ring.vctl = dut.analog.vctl();
        end_ns = run_us * 1e3;
        window_ns = window_us * 1e3;
        average_ns = average_from_us * 1e3;
        fork
            begin
                #100 rst_n = 1'b1;
                if (reset_for_us > 0.0) begin
                    #(reset_at_us * 1e3 - 100) rst_n = 1'b0;
                    #(reset_for_us * 1e3) rst_n = 1'b1;
                end
            end
        join_none

        @(posedge clk_out);
        t_first = $realtime;
        t_window = t_first;
        edges = 0;
        averaging = 0;
        while ($realtime < end_ns) begin
            @(posedge clk_out);
            t_edge = $realtime;
            edges++;
            if (!averaging && t_edge >= average_ns) begin
                averaging = 1;
                t_average = t_edge;
                average_edges = 0;
            end else if (averaging) begin
                average_edges++;
            end
            if (t_edge - t_window >= window_ns) begin
                $display("window %.3f %.6f %.6f", t_edge / 1e3, edges / (t_edge - t_window) * 1e9, dut.analog.vctl());
                t_window = t_edge;
                edges = 0;
            end
        end
        if (averaging && average_edges > 0)
            $display("mean_hz = %.6f", average_edges / (t_edge - t_average) * 1e9);
        $display("vctl_end = %.6f", dut.analog.vctl());
        $display("vf_end = %.6f", dut.analog.vf);
    endtask

    initial begin
        if (!$value$plusargs("params=%s", path)) $fatal(1, "model: missing +params");
        if (!$value$plusargs("code_hp=%d", code_hp)) $fatal(1, "model: missing +code_hp");
        if (!$value$plusargs("code_gp=%d", code_gp)) $fatal(1, "model: missing +code_gp");
        load(path);
        if ($value$plusargs("frequency=%f", frequency)) begin
            if (!$value$plusargs("vf_start=%f", vf_start)) $fatal(1, "model: missing +vf_start");
            open_loop();
        end else begin
            if (!$value$plusargs("run_us=%f", run_us)) $fatal(1, "model: missing +run_us or +frequency");
            if (!$value$plusargs("window_us=%f", window_us)) window_us = 32.0;
            if (!$value$plusargs("average_from_us=%f", average_from_us)) average_from_us = run_us;
            if (!$value$plusargs("reset_at_us=%f", reset_at_us)) reset_at_us = 0.0;
            if (!$value$plusargs("reset_for_us=%f", reset_for_us)) reset_for_us = 0.0;
            power_up = $test$plusargs("power_up");
            if (!power_up && !$value$plusargs("preset_hz=%f", preset_hz)) $fatal(1, "model: missing +preset_hz or +power_up");
            closed_loop();
        end
        $finish;
    end

endmodule
