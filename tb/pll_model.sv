`timescale 1ns/1ps
// Real-number model of the Durix analog loop

module pll_model (
  input  logic        ref_clk,
  input  logic [2:0]  p,
  input  logic [2:0]  s,
  input  logic [14:0] bandt,
  input  logic [4:0]  icp,
  input  logic        pump_en,
  input  logic        hold,
  input  logic        ph_en,
  input  logic        div_rst,
  output logic        fb,
  output logic        late
);

  // Time step in ns
  localparam real STEP = 0.125;

  // Loop filter, pump and hold switch (ohm, farad, ampere)
  localparam real R1 = 8e3, C1 = 12e-12, C2 = 0.25e-12, R3 = 3e3, C3 = 0.3e-12;
  // Pump unit current at tt from the pump bench in the clean-clone CI run of commit abafdf6 (schematic)
  localparam real UNIT = 1.77e-6;
  localparam real HOLD_ON = 2e3;
  localparam real VDD = 0.7, VMID = 0.35, WINDOW = 0.13;

  // Digital delays in ns: PFD reset, LATE sampling, DIV_RST release and divider latency
  localparam real RESET_DELAY = 0.04;
  localparam real LATE_DELAY = 0.2;
  localparam real RELEASE_DELAY = 0.1;
  localparam real FB_DELAY = 0.05;

  // Band table, its drift and a stalled divider
  real f_low [16], f_mid [16], f_high [16];
  real scale;
  logic fb_stopped;

  // Loop state
  real vctrl, vc1, vtune;
  real phase;
  real charge, last_event;
  real release_time;
  int  edges_left;
  logic running;
  logic up, dn, clear;
  real frequency;

  // Load the band table at tt
  // Frequencies in GHz at VMID - 0.13 V, VMID and VMID + 0.13 V, from the characterise bench's band run at
  // tt in the clean-clone CI run of commit abafdf6, schematic, with the V-to-I's transmission-gate legs.
  task automatic load_typical();
    f_low = '{1.306, 1.635, 1.956, 2.262, 2.561, 2.837, 3.117, 3.373,
              3.627, 3.872, 4.118, 4.362, 4.604, 4.842, 5.080, 5.317};
    f_mid = '{1.661, 1.974, 2.282, 2.576, 2.866, 3.157, 3.433, 3.715,
              3.991, 4.264, 4.528, 4.796, 5.054, 5.316, 5.570, 5.825};
    f_high = '{1.968, 2.290, 2.598, 2.892, 3.181, 3.492, 3.771, 4.080,
               4.382, 4.680, 4.970, 5.256, 5.540, 5.818, 6.093, 6.370};
    scale = 1.0;
  endtask

  // Discharge the filter and restart the oscillator
  task automatic power_up();
    load_typical();
    fb_stopped = 1'b0;
    vctrl = 0.0;
    vc1 = 0.0;
    vtune = 0.0;
    phase = 0.0;
    charge = 0.0;
    last_event = $realtime;
  endtask

  initial begin
    load_typical();
    fb_stopped = 1'b0;
    vctrl = 0.0;
    vc1 = 0.0;
    vtune = 0.0;
    phase = 0.0;
    charge = 0.0;
    last_event = 0.0;
    release_time = 0.0;
    edges_left = 1;
    running = 1'b0;
    up = 1'b0;
    dn = 1'b0;
    clear = 1'b0;
    fb = 1'b0;
    late = 1'b0;
    frequency = 0.0;
  end

  // Band from the thermometer code
  function automatic int band_of(input logic [14:0] code);
    band_of = 0;
    for (int bit_index = 0; bit_index < 15; bit_index++) if (code[bit_index] === 1'b1) band_of++;
  endfunction

  // Oscillator frequency in GHz
  // Past the control window the frequency is held at the window's end, so a target outside the
  // window can't be reached and the controller has to find another band.
  function automatic real oscillator(input int band, input real volts);
    real offset;
    offset = volts - VMID;
    if (offset > WINDOW) offset = WINDOW;
    if (offset < -WINDOW) offset = -WINDOW;
    if (offset >= 0.0) oscillator = f_mid[band] + (f_high[band] - f_mid[band]) * offset / WINDOW;
    else oscillator = f_mid[band] + (f_mid[band] - f_low[band]) * offset / WINDOW;
    oscillator = oscillator * scale;
  endfunction

  // Pump current now, in ampere
  function automatic real pump_current();
    if (!pump_en) pump_current = 0.0;
    else pump_current = UNIT * icp * ((up ? 1.0 : 0.0) - (dn ? 1.0 : 0.0));
  endfunction

  // Book the pump charge up to now
  task automatic book_charge();
    charge += pump_current() * ($realtime - last_event) * 1e-9;
    last_event = $realtime;
  endtask

  // Phase detector
  always @(posedge ref_clk) if (pump_en) begin
    book_charge();
    up = 1'b1;
    if (dn) clear <= #(RESET_DELAY) 1'b1;
  end

  always @(posedge fb) if (pump_en) begin
    book_charge();
    dn = 1'b1;
    if (up) clear <= #(RESET_DELAY) 1'b1;
  end

  always @(posedge clear) begin
    book_charge();
    up = 1'b0;
    dn = 1'b0;
    clear <= 1'b0;
  end

  // Hold the PFD in reset while the pump is off
  always @(negedge pump_en) begin
    book_charge();
    up = 1'b0;
    dn = 1'b0;
  end

  // LATE sampler on REF delayed by about 200 ps
  logic ref_delayed;
  assign #(LATE_DELAY) ref_delayed = ref_clk;
  always @(posedge ref_delayed) late <= up | dn;

  // Divider release
  // The prescaler parks one input edge before its output rises, so the first oscillator edge after
  // the release gives the first FB edge, and every Nth edge after it gives the next.
  always @(negedge div_rst) begin
    release_time = $realtime + RELEASE_DELAY;
    edges_left = 1;
    running = 1'b1;
  end

  always @(posedge div_rst) running = 1'b0;

  // FB pulse, high for about 40 % of its period
  task automatic fire(input real at, input real period);
    fb <= #(at - $realtime) 1'b1;
    fb <= #(at - $realtime + 0.4 * period) 1'b0;
  endtask

  // Band from the thermometer code
  int band;
  always @(bandt) band = band_of(bandt);

  // Filter and oscillator step
  // The filter takes backward Euler steps, which stay stable on its fast poles at this step, and the
  // pump charge of each step is booked exactly from the PFD edges.
  always #(STEP) begin
    real dt, pump, hold_conductance, scale_c1, scale_c3, rest_c1, rest_c3, cycles, edge_time;
    int n;
    dt = STEP * 1e-9;
    book_charge();
    pump = charge / dt;
    charge = 0.0;

    // Filter: C2 and R1 + C1 at VCTRL, R3 to VTUNE with C3, hold switch to VMID
    hold_conductance = hold ? 1.0 / HOLD_ON : 0.0;
    scale_c1 = (1.0 / R1) / (C1 / dt + 1.0 / R1);
    rest_c1 = (C1 / dt) * vc1 / (C1 / dt + 1.0 / R1);
    scale_c3 = (1.0 / R3) / (C3 / dt + 1.0 / R3 + hold_conductance);
    rest_c3 = ((C3 / dt) * vtune + hold_conductance * VMID) / (C3 / dt + 1.0 / R3 + hold_conductance);
    vctrl = ((C2 / dt) * vctrl + pump + rest_c1 / R1 + rest_c3 / R3)
          / (C2 / dt + 1.0 / R1 + 1.0 / R3 - scale_c1 / R1 - scale_c3 / R3);
    if (vctrl > VDD) vctrl = VDD;
    if (vctrl < 0.0) vctrl = 0.0;
    vc1 = scale_c1 * vctrl + rest_c1;
    vtune = scale_c3 * vctrl + rest_c3;

    // Oscillator edges in this step
    frequency = oscillator(band, vtune);
    cycles = frequency * STEP;
    phase += cycles;
    while (phase >= 1.0) begin
      phase -= 1.0;
      edge_time = $realtime + STEP - phase / frequency;
      if (running && !div_rst && edge_time >= release_time) begin
        edges_left--;
        if (edges_left == 0) begin
          n = 4 * p - s;
          edges_left = n;
          if (!fb_stopped) fire(edge_time + FB_DELAY, n / frequency);
        end
      end
    end
  end

endmodule
