`timescale 1ns/1ps
// FB edge counter

module fb_counter (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       fb,
  output logic [2:0] edges
);

  logic [3:0] binary, gray;
  logic [3:0] meta, synced, previous;

  function automatic logic [3:0] to_binary(input logic [3:0] code);
    to_binary = {code[3], code[3] ^ code[2], code[3] ^ code[2] ^ code[1], code[3] ^ code[2] ^ code[1] ^ code[0]};
  endfunction

  // Count FB in its own domain
  // The Gray code is registered rather than decoded, so that it changes one bit per FB edge.
  always_ff @(posedge fb or negedge rst_n)
    if (!rst_n) begin
      binary <= '0;
      gray <= '0;
    end else begin
      binary <= binary + 4'd1;
      gray <= (binary + 4'd1) ^ ((binary + 4'd1) >> 1);
    end

  // Synchronise on REF falling edges
  // Sampling at the falling edge keeps the window boundaries half a period away from the FB edges
  // of a locked loop. A stopped FB leaves the code still, so it reads as no edges.
  always_ff @(negedge clk or negedge rst_n)
    if (!rst_n) begin
      meta <= '0;
      synced <= '0;
      previous <= '0;
    end else begin
      meta <= gray;
      synced <= meta;
      previous <= synced;
    end

  // Edges in the last reference period
  logic [3:0] difference;
  assign difference = to_binary(synced) - to_binary(previous);
  assign edges = difference[2:0] | {3{difference[3]}};

endmodule
