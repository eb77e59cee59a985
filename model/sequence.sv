// Durix model register sequence

`timescale 1ns/1fs

module durix_sequence (input logic ref_clk, input logic fb, input logic lock, output logic rst_n,
                       output logic write, output logic [3:0] addr, output logic [7:0] wdata,
                       output logic shift, output logic done);
    integer setup, log, found, n, settle, wakes, standby, wake_cycles, timeout, cycle, wake;
    integer settled_edges, least_cycles, seen;
    real shift_ns [0:7];
    real settled_ns, last_ref, ref_period, error;
    real errors [0:63];

    task automatic bus_write(input logic [3:0] where, input logic [7:0] value);
        addr = where;
        wdata = value;
        write = 1'b1;
        @(negedge ref_clk);
        write = 1'b0;
    endtask

    // Track FB minus the last REF edge, wrapped to within half a period
    initial begin
        seen = 0;
        last_ref = 0.0;
        ref_period = 4.0;
    end

    always @(posedge ref_clk) begin
        if (last_ref > 0.0) ref_period = $realtime - last_ref;
        last_ref = $realtime;
    end

    always @(posedge fb) begin
        error = $realtime - last_ref;
        if (error > ref_period / 2) error = error - ref_period;
        errors[seen % 64] = error;
        seen = seen + 1;
    end

    // True when the last settled_edges errors all lie within settled_ns of zero
    function automatic logic settled();
        real worst;
        if (seen < settled_edges) return 1'b0;
        worst = 0.0;
        for (int index = 1; index <= settled_edges; index++)
            if (errors[(seen - index) % 64] > worst) worst = errors[(seen - index) % 64];
            else if (-errors[(seen - index) % 64] > worst) worst = -errors[(seen - index) % 64];
        return worst < settled_ns;
    endfunction

    initial begin
        write = 1'b0;
        addr = 4'd0;
        wdata = 8'd0;
        shift = 1'b0;
        done = 1'b0;

        // Assert reset just after time 0, because a flop that waits on its edge misses one at time 0
        rst_n = 1'b1;
        #0.1 rst_n = 1'b0;

        // Read the run's settings
        setup = $fopen("sequence.txt", "r");
        if (setup == 0) $fatal(1, "sequence.txt is missing");
        found = $fscanf(setup, "%d %d %d %d %d %d %d %d %f", n, settle, wakes, standby, wake_cycles, timeout,
                        least_cycles, settled_edges, settled_ns);
        if (found != 9 || wakes > 8 || settled_edges > 64 || settled_edges < 2) $fatal(1, "sequence.txt is garbled");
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

            // Let the phase settle, up to a limit
            seen = 0;
            for (cycle = 0; cycle < settle && (cycle < least_cycles || !settled()); cycle++) @(negedge ref_clk);

            // Standby, turn the ring's phase, then wake until the phase error has settled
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
                seen = 0;
                for (cycle = 1; cycle < wake_cycles && (cycle < least_cycles || !settled()); cycle++)
                    @(negedge ref_clk);
            end
            $fdisplay(log, "end %.6f", $realtime);
            $fflush(log);
            done = 1'b1;
        end
        $fflush(log);
    end
endmodule
