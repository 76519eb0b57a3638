`timescale 1ns / 1ps

module agc_monitor_reset_tb;

    localparam int LIMIT = 1 << 16;
    localparam int RESET_CLOCKS = 3;
    localparam int LEAST_WINDOWS = 2;
    localparam int SHOWN = 20;

    `include "monitor_harness.svh"

    integer samples;

    initial begin
        logic [17:0] outputs;
        logic [5:0] unknown_ports;
        integer unknown_bits;
        integer unknowns;
        integer windows;

        if (!$value$plusargs("stream=%s", stream_path))
            stream_path = "tests/cases/monitor_reset.hex";
        read_stream(samples);

        // reset from power-up, inputs unknown
        repeat (RESET_CLOCKS) @(posedge clk);
        @(negedge clk);
        rst = 1'b0;
        {sign, mag} = stream[0];

        // every output bit after each clock; an output counts once, however many of its bits and clocks are unknown
        unknown_ports = '0;
        unknown_bits = 0;
        windows = 0;
        for (int sample = 0; sample < samples; sample++) begin
            @(negedge clk);
            outputs = {sign_q, mag_q, count, valid, in_band, lock};
            if ($isunknown(outputs) && unknown_bits < SHOWN)
                $display("unknown at %0d ns, sample %0d: sign_q %b mag_q %b count %b valid %b in_band %b lock %b",
                         $time, sample, sign_q, mag_q, count, valid, in_band, lock);
            for (int bit_index = 0; bit_index < $bits(outputs); bit_index++)
                if ($isunknown(outputs[bit_index]))
                    unknown_bits++;
            unknown_ports |= {$isunknown(sign_q), $isunknown(mag_q), $isunknown(count), $isunknown(valid),
                              $isunknown(in_band), $isunknown(lock)};
            if (valid === 1'b1)
                windows++;

            if (sample + 1 < samples)
                {sign, mag} = stream[sample + 1];
        end

        // the stretch must reach the window ends, or the count and lock paths go unchecked
        if (windows < LEAST_WINDOWS)
            $fatal(1, "%0d window ends in %0d samples, %0d needed", windows, samples, LEAST_WINDOWS);
        $display("samples = %0d", samples);
        $display("windows = %0d", windows);
        unknowns = 0;
        for (int port = 0; port < $bits(unknown_ports); port++)
            unknowns += unknown_ports[port];
        $display("unknown_bits = %0d", unknown_bits);
        $display("unknowns = %0d", unknowns);
        $finish;
    end

endmodule
