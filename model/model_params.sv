// ------------------------------------------------------------------
// model_params.sv   corner parameters of the real-number model
// ------------------------------------------------------------------

`timescale 1ns/1fs

package model_params;

    localparam int BANDS      = 16;
    localparam int CODES      = 32;
    localparam int HIGH_CODES = 16;
    localparam int DTC_CODES  = 256;
    localparam int MAX_POINTS = DTC_CODES;

    // ------------------------------------------------------------------
    // Tables and scalars
    // ------------------------------------------------------------------

    // Every table is one row of table_x and table_y: ring bands first, then
    // the up and down currents of each pump code, then the DTC. Pump code
    // 16 + c is code c in the low range.
    localparam int RING_TABLE = 0;
    localparam int UP_TABLE   = RING_TABLE + BANDS;
    localparam int DOWN_TABLE = UP_TABLE + CODES;
    localparam int DTC_TABLE  = DOWN_TABLE + CODES;
    localparam int ROWS       = DTC_TABLE + 1;

    string corner = "";
    real   vdd;

    real   table_x [0:ROWS-1][0:MAX_POINTS-1];
    real   table_y [0:ROWS-1][0:MAX_POINTS-1];
    int    table_n [0:ROWS-1];

    real   mmd_delay_s;
    real   bleed_step_a;
    real   pfd_reset_s;
    real   pump_lock_offset_s;
    real   bbpd_offset_s;
    real   dac_lsb_v;
    real   dac_offset_v;
    real   dac_source_ohm;
    real   dac_hold_ohm;
    real   dac_hold_offset_v;
    real   cmp_offset_v;
    real   drive_offset_v;
    real   cmp_offset_sigma_v;
    real   drive_offset_sigma_v;
    real   preset_settle_s;
    real   leak_vc1_v_per_s;
    real   lpf_r_ohm;
    real   lpf_c1_f;
    real   lpf_c2_f;
    real   bias_start_s;
    real   ring_start_s;
    real   ring_jitter_s;
    real   ref_jitter_s;

    bit    loaded = 0;

    // ------------------------------------------------------------------
    // Reading the file
    // ------------------------------------------------------------------

    function automatic void fail(string message);
        $display("model_error = %s", message);
        $fatal(1, "%s", message);
    endfunction

    function automatic void add_point(input int row, input real x, input real y, input string where);
        int count = table_n[row];
        if (count >= MAX_POINTS)
            fail($sformatf("too many points in %s", where));
        if (count > 0 && x <= table_x[row][count-1])
            fail($sformatf("%s points not in rising order at %g", where, x));
        table_x[row][count] = x;
        table_y[row][count] = y;
        table_n[row] = count + 1;
    endfunction

    string seen [$];

    task automatic load(input string path);
        int    fd, fields, line_number;
        string line, key, text;
        real   a, b, c;

        fd = $fopen(path, "r");
        if (fd == 0)
            fail($sformatf("cannot open the parameter file %s", path));
        for (int row = 0; row < ROWS; row++)
            table_n[row] = 0;
        line_number = 0;

        while ($fgets(line, fd) != 0) begin
            line_number++;
            fields = $sscanf(line, "%s", key);
            if (fields < 1 || key.substr(0, 0) == "#")
                continue;
            seen.push_back(key);
            if (key == "corner") begin
                fields = $sscanf(line, "%s %s", key, text);
                corner = text;
            end else if (key == "ring" || key == "cp_up" || key == "cp_dn") begin
                fields = $sscanf(line, "%s %f %f %f", key, a, b, c);
                if (fields != 4 || a < 0 || a > ((key == "ring") ? BANDS - 1 : CODES - 1) || a != $floor(a))
                    fail($sformatf("line %0d of %s: bad %s row", line_number, path, key));
                if (key == "ring")
                    add_point(RING_TABLE + int'(a), b, c, "ring");
                else if (key == "cp_up")
                    add_point(UP_TABLE + int'(a), b, c, "cp_up");
                else
                    add_point(DOWN_TABLE + int'(a), b, c, "cp_dn");
            end else if (key == "dtc") begin
                fields = $sscanf(line, "%s %f %f", key, a, b);
                if (fields != 3)
                    fail($sformatf("line %0d of %s: bad dtc row", line_number, path));
                add_point(DTC_TABLE, a, b, "dtc");
            end else begin
                fields = $sscanf(line, "%s %f", key, a);
                if (fields != 2)
                    fail($sformatf("line %0d of %s: no number for %s", line_number, path, key));
                set_scalar(key, a, line_number);
            end
        end
        $fclose(fd);

        check_complete();
        loaded = 1;
    endtask

    function automatic void set_scalar(input string key, input real value, input int line_number);
        if (key == "vdd")                   vdd                   = value;
        else if (key == "mmd_delay_s")           mmd_delay_s           = value;
        else if (key == "bleed_step_a")          bleed_step_a          = value;
        else if (key == "pfd_reset_s")           pfd_reset_s           = value;
        else if (key == "pump_lock_offset_s")    pump_lock_offset_s    = value;
        else if (key == "bbpd_offset_s")         bbpd_offset_s         = value;
        else if (key == "dac_lsb_v")             dac_lsb_v             = value;
        else if (key == "dac_offset_v")          dac_offset_v          = value;
        else if (key == "dac_source_ohm")        dac_source_ohm        = value;
        else if (key == "dac_hold_ohm")          dac_hold_ohm          = value;
        else if (key == "dac_hold_offset_v")     dac_hold_offset_v     = value;
        else if (key == "cmp_offset_v")          cmp_offset_v          = value;
        else if (key == "drive_offset_v")        drive_offset_v        = value;
        else if (key == "cmp_offset_sigma_v")    cmp_offset_sigma_v    = value;
        else if (key == "drive_offset_sigma_v")  drive_offset_sigma_v  = value;
        else if (key == "preset_settle_s")       preset_settle_s       = value;
        else if (key == "leak_vc1_v_per_s")      leak_vc1_v_per_s      = value;
        else if (key == "lpf_r_ohm")             lpf_r_ohm             = value;
        else if (key == "lpf_c1_f")              lpf_c1_f              = value;
        else if (key == "lpf_c2_f")              lpf_c2_f              = value;
        else if (key == "bias_start_s")          bias_start_s          = value;
        else if (key == "ring_start_s")          ring_start_s          = value;
        else if (key == "ring_jitter_s")         ring_jitter_s         = value;
        else if (key == "ref_jitter_s")          ref_jitter_s          = value;
        else fail($sformatf("line %0d: unknown key %s", line_number, key));
    endfunction

    function automatic void check_complete();
        string keys [$] = '{"corner", "vdd", "mmd_delay_s", "bleed_step_a", "pfd_reset_s",
                            "pump_lock_offset_s", "bbpd_offset_s", "dac_lsb_v", "dac_offset_v",
                            "dac_source_ohm", "dac_hold_ohm", "dac_hold_offset_v", "cmp_offset_v",
                            "drive_offset_v", "cmp_offset_sigma_v", "drive_offset_sigma_v", "preset_settle_s",
                            "leak_vc1_v_per_s", "lpf_r_ohm", "lpf_c1_f", "lpf_c2_f", "bias_start_s",
                            "ring_start_s", "ring_jitter_s", "ref_jitter_s"};
        foreach (keys[index]) begin
            bit found = 0;
            foreach (seen[place])
                if (seen[place] == keys[index])
                    found = 1;
            if (!found)
                fail($sformatf("the parameter file has no %s", keys[index]));
        end
        for (int band = 0; band < BANDS; band++)
            if (table_n[RING_TABLE + band] < 5)
                fail($sformatf("ring band %0d has %0d points, at least 5 needed", band, table_n[RING_TABLE + band]));
        // The low range may be left out, and fails only when the logic
        // selects it (pump_table_check)
        for (int code = 0; code < CODES; code++)
            if ((code < HIGH_CODES || table_n[UP_TABLE + code] > 0 || table_n[DOWN_TABLE + code] > 0)
                && (table_n[UP_TABLE + code] < 5 || table_n[DOWN_TABLE + code] < 5))
                fail($sformatf("pump code %0d has too few points", code));
        if (table_n[DTC_TABLE] != DTC_CODES)
            fail($sformatf("the dtc table has %0d codes, %0d needed", table_n[DTC_TABLE], DTC_CODES));
        for (int code = 0; code < DTC_CODES; code++)
            if (table_x[DTC_TABLE][code] != code)
                fail($sformatf("the dtc table holds no row for code %0d", code));
        if (vdd <= 0.4 || lpf_r_ohm <= 0 || lpf_c1_f <= 0 || lpf_c2_f <= 0 || dac_lsb_v <= 0 || dac_source_ohm <= 0
            || dac_hold_ohm <= 0)
            fail("a supply, filter or DAC value is out of range");
    endfunction

    // ------------------------------------------------------------------
    // Lookups
    // ------------------------------------------------------------------

    // Linear between points, and on from the end segments outside them
    function automatic real interpolate(input int row, input real x);
        int count = table_n[row];
        int low   = 0;
        while (low < count - 2 && x > table_x[row][low+1])
            low++;
        return table_y[row][low] + (table_y[row][low+1] - table_y[row][low])
               * (x - table_x[row][low]) / (table_x[row][low+1] - table_x[row][low]);
    endfunction

    // The lock band holds a pair of points 20 mV apart about the lock VCTRL,
    // so the ring runs there at the Kv of the loop equations.
    function automatic real ring_frequency(input int band, input real vctrl);
        return interpolate(RING_TABLE + band, vctrl);
    endfunction

    function automatic real ring_gain(input int band, input real vctrl);
        real dv = 5e-3;
        return (ring_frequency(band, vctrl + dv) - ring_frequency(band, vctrl - dv)) / (2.0 * dv);
    endfunction

    function automatic void pump_table_check(input int code);
        if (code < 0 || code >= CODES || table_n[UP_TABLE + code] < 5 || table_n[DOWN_TABLE + code] < 5)
            fail($sformatf("the parameter file has no pump table for code %0d (low range %0d, code %0d)", code,
                           code / HIGH_CODES, code % HIGH_CODES));
    endfunction

    function automatic real pump_up(input int code, input real vctrl);
        return interpolate(UP_TABLE + code, vctrl);
    endfunction

    function automatic real pump_down(input int code, input real vctrl);
        return interpolate(DOWN_TABLE + code, vctrl);
    endfunction

    // Every code has its own row, so the DNL at the carries reaches the loop
    function automatic real dtc_delay_of(input int code);
        return table_y[DTC_TABLE][code];
    endfunction

    // ------------------------------------------------------------------
    // Seeded noise
    // ------------------------------------------------------------------

    // One seed a noise stream, so that adding draws to one stream leaves the
    // others unchanged.
    localparam int RING_NOISE   = 0;
    localparam int REF_NOISE    = 1;
    localparam int OFFSET_NOISE = 2;
    localparam int STREAMS      = 3;

    // 64-bit linear congruential streams, top 53 bits used. $random was not
    // used because its draws gave a gaussian variance 5% low in 10^4 samples.
    longint unsigned seeds [0:STREAMS-1];

    function automatic void seed_streams(input int seed);
        for (int stream = 0; stream < STREAMS; stream++) begin
            seeds[stream] = 64'h9E3779B97F4A7C15 * longint'(seed * STREAMS + stream + 1);
            void'(uniform(stream));
        end
    endfunction

    function automatic real uniform(input int stream);
        seeds[stream] = seeds[stream] * 64'd6364136223846793005 + 64'd1442695040888963407;
        return (real'(seeds[stream] >> 11) + 0.5) / 9007199254740992.0;
    endfunction

    function automatic real gauss(input int stream);
        real u1 = uniform(stream);
        real u2 = uniform(stream);
        return $sqrt(-2.0 * $ln(u1)) * $cos(6.283185307179586 * u2);
    endfunction

endpackage
