// Lock logic of the declivity ramp: sync acceptance, capacitor-current code and lock status.
module dcl_sync (
    input  logic       clk,     // high while the ramp charges
    input  logic       sync,
    input  logic       near_n,  // low while the ramp is above vn
    input  logic       armed,   // high from the timer's end until clk falls
    input  logic       hi_n,    // unused: a clk fall with no accepted edge is cmp_hi's
    input  logic       rst_n,
    output logic       sreq,
    output logic [6:0] code,
    output logic       locked
);

  // SYNC DOMAIN
  // A sync edge with armed high is accepted. accept holds it through the reset for the clk domain,
  // which reads it at the clk fall, and is cleared from clk's rise until armed, when no edge can be
  // accepted, and by rst_n. armed is asynchronous to sync: a sample caught on its rise ends the ramp
  // a little late or not at all, and either is a legal cycle.
  logic accept;
  wire  accept_clear_n = (armed | ~clk) & rst_n;

  always_ff @(posedge sync or negedge accept_clear_n)
    if (!accept_clear_n) accept <= 1'b0;
    else accept <= armed;

  // The request is the flop through one gate. clk low is the latch's acknowledgement and clears it;
  // armed keeps it low from clk's rise until accept has been cleared.
  assign sreq = accept & clk & armed;

  // near sample, and the parity of every edge, taken or not
  logic above_near;
  logic edge_parity;

  always_ff @(posedge sync) above_near <= ~near_n;

  always_ff @(posedge sync or negedge rst_n)
    if (!rst_n) edge_parity <= 1'b0;
    else edge_parity <= ~edge_parity;

  // CLK DOMAIN CAPTURE
  // Synchroniser from sync to the falling clk edge. The sync flops are written 3 to 5 ns before the
  // clk fall that their own edge causes. A near sample caught as cmp_near switches may still be
  // settling then, so these flops can go metastable: they have a whole period to resolve, because
  // the code register reads them only at the next clk fall.
  logic ended_accept;   // the cycle ended with an accepted edge
  logic began_accept;
  logic earlier_accept;
  logic ended_above;    // the ramp was above vn at that edge
  logic parity_now;
  logic parity_last;

  always_ff @(negedge clk or negedge rst_n)
    if (!rst_n) begin
      ended_accept   <= 1'b0;
      began_accept   <= 1'b0;
      earlier_accept <= 1'b0;
      ended_above    <= 1'b0;
      parity_now     <= 1'b0;
      parity_last    <= 1'b0;
    end else begin
      ended_accept   <= accept;
      began_accept   <= ended_accept;
      earlier_accept <= began_accept;
      ended_above    <= above_near;
      parity_now     <= edge_parity;
      parity_last    <= parity_now;
    end

  // DECISION
  // One decision for a cycle that began with an accepted edge: down if cmp_hi ended it before any
  // sync edge, else the near sample at the edge that ended it. A cycle that cmp_hi ended with its
  // only edge ignored in the dead time after the reset also steps down: that edge began a sync
  // period that the ramp outran. Without it the loop stalls while the ramp runs a little faster
  // than sync, with every edge landing in the dead time for tens of cycles. A cycle with one edge
  // ignored none; an odd count of three or more passes for one. The register stops at 96, which
  // decodes as 95. Two decisions running that the rail blocks are the loop asking for a code out of
  // range: the code sits at the rail and the cycle is not clean. One alone is the dither's overshoot
  // of a lock one or two steps inside the range (3.2 MHz at ff, -40 C needs about 0.52x), since each
  // decision lands a cycle late.
  logic [6:0] count;
  logic       fine;
  wire        odd_edges = parity_now ^ parity_last;
  wire        at_top    = count[6] & count[5];
  wire        decide    = began_accept | (~ended_accept & odd_edges);
  wire        up        = ended_accept & ~ended_above;
  wire        at_rail   = up ? at_top : ~|count;
  wire        step      = decide & ~at_rail;
  wire        blocked   = decide & at_rail;
  logic       blocked_last;
  wire        clean     = began_accept & ended_accept & odd_edges & ~(blocked & blocked_last);

  // Sync is lost after three cycles with no accepted edge, the last with no edge at all. While the
  // ramp runs a little faster than sync, each edge can land in the dead time after a cmp_hi reset
  // for several cycles running; those ignored edges show that sync is still there.
  wire        lost      = ~ended_accept & ~began_accept & ~earlier_accept & ~odd_edges;

  // LOCK STATUS AND HOLDOVER
  logic [2:0] clean_count;
  logic       holdover;   // locked at the last accepted edge

  always_ff @(negedge clk or negedge rst_n)
    if (!rst_n) begin
      clean_count  <= 3'd0;
      locked       <= 1'b0;
      holdover     <= 1'b0;
      blocked_last <= 1'b0;
    end else begin
      blocked_last <= blocked;
      clean_count <= clean ? clean_count + 3'd1 : 3'd0;
      locked      <= clean & (locked | &clean_count);
      if (ended_accept) holdover <= locked;
    end

  // RELOAD
  // rst_n, or three cycles with no accepted edge out of lock, reload the reset code. reload_n is
  // taken at clk's rise and loads the code register while clk is low, so the code never moves on a
  // charging ramp; a rst_n pulse with no clk edge inside it still counts.
  logic reload_n;
  wire  load_n = reload_n | clk;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) reload_n <= 1'b0;
    else reload_n <= ~lost | holdover;

  // CODE REGISTER
  // Four steps a decision until the first reversal, then one: the reversing decision still moves
  // four. Until then the code walks away from 32 in one direction, so the side of 32 that it is on
  // gives that direction.
  wire       above_reset = count[6] | (count[5] & |count[4:2]);
  wire       below_reset = ~count[6] & ~count[5];
  wire       reversal    = up ? below_reset : above_reset;
  wire       down        = step & ~up;
  wire [6:0] delta       = {{4{down}}, down | (step & ~fine), down & fine, step & fine};

  // The sum is written as a ripple of full adders: the flow maps it onto the kit's full-adder cells
  // with fewer cells than it gives a '+'.
  logic [7:0] carry;
  logic [6:0] sum;

  always_comb begin
    carry[0] = 1'b0;
    for (int i = 0; i < 7; i++) begin
      sum[i]     = count[i] ^ delta[i] ^ carry[i];
      carry[i+1] = (count[i] & delta[i]) | (carry[i] & (count[i] ^ delta[i]));
    end
  end

  always_ff @(negedge clk or negedge load_n)
    if (!load_n) begin
      count <= 7'd32;
      fine  <= 1'b0;
    end else begin
      count <= sum;
      fine  <= fine | (step & reversal);
    end

  assign code = at_top ? 7'd95 : count;

endmodule
