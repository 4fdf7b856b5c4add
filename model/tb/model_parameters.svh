// Load the model's parameters from a file of NAME VALUE lines, into the instance dut
// Included in each testbench module that holds a nosto_model named dut.

    // Read NAME VALUE lines; ring_v and ring_f lines make the ring's table, vctl rising
    task automatic load(input string file);
        int fd, count, points, frequencies, edges_hp, edges_gp;
        string name, line;
        real value;
        fd = $fopen(file, "r");
        if (fd == 0) $fatal(1, "model: cannot open %s", file);
        points = 0;
        frequencies = 0;
        edges_hp = 0;
        edges_gp = 0;
        while (!$feof(fd)) begin
            line = "";
            if ($fgets(line, fd) == 0) break;
            if (line.len() < 2 || line.substr(0, 0) == "#") continue;
            count = $sscanf(line, "%s %f", name, value);
            if (count != 2) begin
                $display("FATAL model: unreadable line in %s: %s", file, line);
                $finish(1);
            end
            if (name == "vdd") dut.analog.vdd = value;
            else if (name == "c_vf") dut.analog.c_vf = value;
            else if (name == "c_s") dut.analog.c_s = value;
            else if (name == "g_hp") dut.analog.g_hp = value;
            else if (name == "g_gp") dut.analog.g_gp = value;
            else if (name == "edge_hp") begin
                if (edges_hp > 12) $fatal(1, "model: more than 13 edge_hp values");
                dut.analog.edge_hp[2 + edges_hp] = value;
                edges_hp++;
            end else if (name == "edge_gp") begin
                if (edges_gp > 12) $fatal(1, "model: more than 13 edge_gp values");
                dut.analog.edge_gp[2 + edges_gp] = value;
                edges_gp++;
            end
            else if (name == "r_in") dut.analog.r_in = value;
            else if (name == "c_int") dut.analog.c_int = value;
            else if (name == "gain") dut.analog.gain = value;
            else if (name == "vref") dut.analog.vref = value;
            else if (name == "offset") dut.analog.offset = value;
            else if (name == "offset_chop") dut.analog.offset_chop = value;
            else if (name == "vctl_offset") dut.analog.vctl_offset = value;
            else if (name == "ring_v") begin
                if (points > 0 && value <= dut.ring.table_v[points - 1]) $fatal(1, "model: ring table not rising in vctl");
                dut.ring.table_v[points] = value;
                points++;
            end else if (name == "ring_f") begin
                dut.ring.table_f[frequencies] = value;
                frequencies++;
            end else $fatal(1, "model: unknown parameter %s", name);
            if (points > 64 || frequencies > 64) $fatal(1, "model: the ring table holds 64 points at most");
        end
        $fclose(fd);
        if (points != frequencies) $fatal(1, "model: %0d ring vctl values against %0d frequencies", points, frequencies);
        if (edges_hp != 13 || edges_gp != 13) $fatal(1, "model: %0d and %0d edge charges, not 13 each", edges_hp, edges_gp);
        dut.ring.points = points;
    endtask
