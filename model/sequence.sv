// Durix model register sequence

`timescale 1ns/1fs

module durix_sequence (input logic ref_clk, input logic lock, output logic rst_n, output logic write,
                       output logic [3:0] addr, output logic [7:0] wdata, output logic shift,
                       output logic done);
    integer setup, log, found, n, settle, wakes, standby, wake_cycles, timeout, cycle, wake;
    real shift_ns [0:7];

    task automatic bus_write(input logic [3:0] where, input logic [7:0] value);
        addr = where;
        wdata = value;
        write = 1'b1;
        @(negedge ref_clk);
        write = 1'b0;
    endtask

    initial begin
        rst_n = 1'b0;
        write = 1'b0;
        addr = 4'd0;
        wdata = 8'd0;
        shift = 1'b0;
        done = 1'b0;

        // Read the run's settings
        setup = $fopen("sequence.txt", "r");
        if (setup == 0) $fatal(1, "sequence.txt is missing");
        found = $fscanf(setup, "%d %d %d %d %d %d", n, settle, wakes, standby, wake_cycles, timeout);
        if (found != 6 || wakes > 8) $fatal(1, "sequence.txt is garbled");
        for (wake = 0; wake < wakes; wake++)
            if ($fscanf(setup, "%f", shift_ns[wake]) != 1) $fatal(1, "sequence.txt lacks a phase shift");
        $fclose(setup);
        log = $fopen("sequence_log.txt", "w");

        // Release reset, set N and start with a band search
        repeat (4) @(negedge ref_clk);
        rst_n = 1'b1;
        $fdisplay(log, "reset %.6f", $realtime);
        @(negedge ref_clk);
        bus_write(4'd1, 8'(n));
        bus_write(4'd0, 8'd1);

        // Wait for LOCK
        for (cycle = 0; cycle < timeout && !lock; cycle++) @(negedge ref_clk);
        if (!lock) begin
            $fdisplay(log, "timeout %.6f", $realtime);
            done = 1'b1;
        end else begin
            $fdisplay(log, "lock %.6f", $realtime);
            repeat (settle) @(negedge ref_clk);

            // Standby, turn the ring's phase, then wake
            for (wake = 0; wake < wakes; wake++) begin
                $fdisplay(log, "standby %.6f", $realtime);
                bus_write(4'd0, 8'd3);
                @(negedge ref_clk);
                if (shift_ns[wake] > 0) begin
                    shift = 1'b1;
                    #(shift_ns[wake]) shift = 1'b0;
                end
                repeat (standby - 2) @(negedge ref_clk);
                $fdisplay(log, "wake %.6f", $realtime);
                bus_write(4'd0, 8'd1);
                repeat (wake_cycles) @(negedge ref_clk);
            end
            $fdisplay(log, "end %.6f", $realtime);
            $fflush(log);
            done = 1'b1;
        end
        $fflush(log);
    end
endmodule
