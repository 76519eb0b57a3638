`timescale 1ns / 1ps

module agc_monitor_tb;

    localparam int LIMIT = 1 << 17;
    localparam int MOST_WINDOWS = 1024;
    localparam int RESET_CLOCKS = 4;
    localparam int SHOWN = 20;

    `include "monitor_harness.svh"

    integer window_end [0:MOST_WINDOWS-1];
    integer window_count [0:MOST_WINDOWS-1];
    integer window_in_band [0:MOST_WINDOWS-1];
    integer window_lock [0:MOST_WINDOWS-1];
    integer samples;
    integer windows;
    integer failures;

    string expected_path;

    task automatic fail(input string message);
        if (failures < SHOWN)
            $display("failure at %0d ns: %s", $time, message);
        failures++;
    endtask

    // expected windows
    task automatic read_expected();
        integer file;
        integer found;
        integer value [0:3];
        string line;
        string word;
        string rest;

        file = $fopen(expected_path, "r");
        if (file == 0)
            $fatal(1, "cannot open %s", expected_path);
        samples = -1;
        windows = 0;
        while ($fgets(line, file) > 0) begin
            if (line[line.len()-1] == "\n")
                line = line.substr(0, line.len() - 2);
            if ($sscanf(line, "%s", word) == 1 && word.substr(0, 1) != "//") begin
                if (word == "samples") begin
                    found = $sscanf(line, "samples %d %s", value[0], rest);
                    if (found != 1 || $isunknown(value[0]) || value[0] < 1 || value[0] > LIMIT || samples != -1)
                        $fatal(1, "%s: unparsed line: %s", expected_path, line);
                    samples = value[0];
                end else begin
                    found = $sscanf(line, "%d %d %d %d %s", value[0], value[1], value[2], value[3], rest);
                    if (found != 4 || $isunknown({value[0], value[1], value[2], value[3]}) || windows == MOST_WINDOWS)
                        $fatal(1, "%s: unparsed line: %s", expected_path, line);
                    if (value[1] < 0 || value[1] > 4096 || value[2] > 1 || value[2] < 0 || value[3] > 1 || value[3] < 0)
                        $fatal(1, "%s: value out of range: %s", expected_path, line);
                    if (windows > 0 && value[0] <= window_end[windows-1])
                        $fatal(1, "%s: window ends out of order: %s", expected_path, line);
                    window_end[windows] = value[0];
                    window_count[windows] = value[1];
                    window_in_band[windows] = value[2];
                    window_lock[windows] = value[3];
                    windows++;
                end
            end
        end
        $fclose(file);
        if (samples == -1 || windows == 0)
            $fatal(1, "%s holds no sample count or no window", expected_path);
        if (window_end[windows-1] >= samples)
            $fatal(1, "%s: the window ending at %0d lies past the %0d samples of the stream", expected_path,
                   window_end[windows-1], samples);
    endtask

    initial begin
        integer lines;
        integer next;
        logic held_lock;

        sign = 1'b0;
        mag = 1'b0;

        if (!$value$plusargs("stream=%s", stream_path))
            stream_path = "tests/cases/monitor_windows.hex";
        if (!$value$plusargs("expected=%s", expected_path))
            expected_path = "tests/cases/monitor_windows_expected.txt";
        failures = 0;
        read_expected();
        read_stream(lines);
        if (lines != samples)
            $fatal(1, "%s holds %0d samples, %s states %0d", stream_path, lines, expected_path, samples);

        // reset
        repeat (RESET_CLOCKS) @(posedge clk);
        @(negedge clk);
        rst = 1'b0;
        {sign, mag} = stream[0];

        // outputs checked at each falling edge, inputs changed after the check
        next = 0;
        held_lock = 1'b0;
        for (int sample = 0; sample < samples; sample++) begin
            @(negedge clk);
            if (sign_q !== sign || mag_q !== mag)
                fail($sformatf("sample %0d: sign_q, mag_q %b%b, inputs %b%b", sample, sign_q, mag_q, sign, mag));

            if (next < windows && sample == window_end[next]) begin
                if (valid !== 1'b1)
                    fail($sformatf("window %0d, end %0d: valid %b", next, sample, valid));
                if (count !== window_count[next])
                    fail($sformatf("window %0d, end %0d: count %0d, expected %0d", next, sample, count,
                                   window_count[next]));
                if (in_band !== window_in_band[next])
                    fail($sformatf("window %0d, end %0d: in_band %b, expected %0d", next, sample, in_band,
                                   window_in_band[next]));
                if (lock !== window_lock[next])
                    fail($sformatf("window %0d, end %0d: lock %b, expected %0d", next, sample, lock,
                                   window_lock[next]));
                held_lock = window_lock[next] != 0;
                next++;
            end else begin
                if (valid !== 1'b0)
                    fail($sformatf("sample %0d: valid %b outside a window end", sample, valid));
                if (lock !== held_lock)
                    fail($sformatf("sample %0d: lock %b between window ends, held %b", sample, lock, held_lock));
            end

            if (sample + 1 < samples)
                {sign, mag} = stream[sample + 1];
        end

        if (next != windows)
            $fatal(1, "reached %0d of %0d window ends", next, windows);
        $display("samples = %0d", samples);
        $display("windows = %0d", next);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
