// Flags a stopped reference by counting ckr edges since clk_ref last toggled.

`timescale 1ps/1ps

module reference_monitor #(
  parameter logic [2:0] STOP_EDGES = 3'd3
) (
  input  logic clk_ref,
  input  logic ckr,
  input  logic rst_n,
  output logic stopped
);

  logic [1:0] toggle_count;
  logic       toggle;
  logic [2:0] toggle_sync;
  logic       toggle_seen;
  logic [2:0] idle_edges;

  // The toggle moves every other reference edge. In lock ckr rises close to
  // the reference, so a sampler may resolve either way on the edge where the
  // toggle moves, but never on the one between, and two idle edges in a row
  // is the most that lock can show.
  always_ff @(posedge clk_ref or negedge rst_n) begin
    if (!rst_n)
      toggle_count <= '0;
    else
      toggle_count <= toggle_count + 2'd1;
  end

  assign toggle = toggle_count[1];

  // ACTIVITY COUNT
  // Three flops from toggle to the edge detector. After the reference returns
  // the flag falls on the fourth ckr edge at the earliest, an edge after the
  // sequencer has cleared lock, so the gated lock output cannot pulse.
  always_ff @(posedge ckr or negedge rst_n) begin
    if (!rst_n) begin
      toggle_sync <= 3'b101;      // reads as activity while the first samples pass through
      toggle_seen <= 1'b0;
      idle_edges  <= '0;
    end else begin
      toggle_sync <= {toggle_sync[1:0], toggle};
      toggle_seen <= toggle_sync[2];
      if (toggle_sync[2] != toggle_seen)
        idle_edges <= '0;
      else if (idle_edges != 3'd7)
        idle_edges <= idle_edges + 3'd1;
    end
  end

  assign stopped = idle_edges >= STOP_EDGES;

endmodule
