// Durix model logic: controller and divider count

`timescale 1ns/1fs

module durix_model (input logic [4:0] in, output logic [19:0] out);
    logic ref_clk, rst_n, write, late, fb, vco, div_release_n, shift, done;
    logic [3:0] addr;
    logic [7:0] wdata, rdata;
    logic [2:0] p, s;
    logic [14:0] bandt;
    logic [4:0] icp;
    logic pump_en, hold, ph_en, div_rst, lock, lol, cal_fail;
    logic fb_raw, fb_first, parked;
    logic [4:0] count, n;
    logic [3:0] band;
    integer events;

    // Read unknown inputs as 0, as the outputs below
    assign {div_release_n, vco, fb, late, ref_clk} = {in[4] === 1'b1, in[3] === 1'b1, in[2] === 1'b1, in[1] === 1'b1,
                                                      in[0] === 1'b1};
    logic [19:0] outputs;

    // Send the band as its 4-bit code and keep rdata, P and S inside, because the Icarus bridge of
    // d_cosim stalls with more than 32 output bits
    assign band = 4'($countones(bandt));

    // Pass unknown outputs as 0, because d_cosim with Icarus stalls when an output leaves X after time 0
    assign outputs = {done, shift, icp, band, cal_fail, lol, lock, ph_en, hold, pump_en, div_rst, fb_first, fb_raw};
    always_comb
        for (int index = 0; index < 20; index++) out[index] = (outputs[index] === 1'b1);

    durix_sequence script (.ref_clk(ref_clk), .fb(fb), .lock(lock), .rst_n(rst_n), .write(write), .addr(addr),
                             .wdata(wdata), .shift(shift), .done(done));

    durix_ctrl controller (
        .clk(ref_clk), .rst_n(rst_n), .addr(addr), .wdata(wdata), .write(write), .rdata(rdata),
        .fb(fb), .late(late), .p(p), .s(s), .bandt(bandt), .icp(icp), .pump_en(pump_en), .hold(hold),
        .ph_en(ph_en), .div_rst(div_rst), .lock(lock), .lol(lol), .cal_fail(cal_fail));

    initial events = $fopen("events.txt", "w");

    // Divide by N = 4P - S. Reset parks the count, so the first input edge after release raises
    // FB, and every later FB edge follows N input edges after the last. The first edge leaves on
    // its own output, so that the deck can give it the divider's longer first latency.
    assign n = 5'(4 * p) - 5'(s);

    always @(posedge vco or negedge div_release_n)
        if (!div_release_n) begin
            parked <= 1'b1;
            count <= 5'd0;
            fb_raw <= 1'b0;
            fb_first <= 1'b0;
        end else if (parked) begin
            parked <= 1'b0;
            count <= 5'd0;
            fb_first <= 1'b1;
        end else if (count == n - 5'd1) begin
            count <= 5'd0;
            fb_raw <= 1'b1;
        end else begin
            count <= count + 5'd1;
            if (count + 5'd1 == n / 2) begin
                fb_raw <= 1'b0;
                fb_first <= 1'b0;
            end
        end

    // Log edges and control changes for the bench
    always @(posedge ref_clk) $fdisplay(events, "R %.6f", $realtime);
    always @(posedge fb) $fdisplay(events, "F %.6f", $realtime);
    // Log only once reset has been asserted, so that no line holds X
    logic armed = 1'b0;
    always @(negedge rst_n) armed = 1'b1;

    always @(armed or rst_n or lock or lol or cal_fail or div_rst or pump_en or hold or ph_en or bandt or p or s or icp
             or controller.count_last)
        if (armed && rst_n) begin
            $fdisplay(events, "S %.6f lock %0d lol %0d cal_fail %0d div_rst %0d pump_en %0d hold %0d ph_en %0d bandt %b p %0d s %0d icp %0d count %0d",
                      $realtime, lock, lol, cal_fail, div_rst, pump_en, hold, ph_en,
                      bandt, p, s, icp, controller.count_last);
            $fflush(events);
        end
endmodule
