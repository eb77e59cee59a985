// Model wrapper testbench

`timescale 1ns/1fs

module model_wrapper_tb;
    logic ref_clk = 1'b0, vco = 1'b0;
    logic [19:0] out;
    real half_period;
    integer window;

    always #2 ref_clk = ~ref_clk;

    // Run the ring at the frequency given on the command line, in ps per half period
    initial begin
        if (!$value$plusargs("half=%f", half_period)) $fatal(1, "no +half given");
        forever #(half_period / 1000.0) vco = ~vco;
    end

    // Close the divider's loop as the deck does: FB is either of its outputs, release is DIV_RST low
    durix_model dut (.in({~out[2], vco, out[0] | out[1], 1'b0, ref_clk}), .out(out));

    // Print the band code and the last window count at the end of each search step, after the
    // rise of DIV_RST at reset
    initial begin
        @(posedge out[2]);
        for (window = 0; window < 3; window++) begin
            @(posedge out[2]);
            @(negedge ref_clk);
            $display("step %0d band %0d count %0d icp %0d", window, out[12:9], dut.controller.count_last, out[17:13]);
        end
        $finish;
    end
endmodule
