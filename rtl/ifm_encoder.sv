// ifm_encoder: the interval encoder between appifm and the tag's processor.
//
// SPIKE and UNDER come from the modulator's kit buffers, high for one clock
// cycle from 1-100 ns after a rising CLK edge. Both are first sampled on the
// falling edge (stable from 100 ns after the rise until the next rise), then
// handed to rising-edge logic; both carry the same one-cycle lag, so
// intervals are exact.
//
// Words, in order, one a strobe:
//   2..4094  cycles from the last spike (or from the count's restart) to this one
//   4095     no spike for 4095 cycles; it carries 4093 of them and the count
//            goes on from 2, so every later word stays at 2 or above
//            (a spike on the 4095th cycle gives 4095, then 2)
//   1        marker: the window that the next spike word closes saw UNDER;
//            the processor drops that window
// No word before the first spike after reset: it opens the first window.
// Words are pushed into a 4-deep queue and leave one a cycle (strobe high
// for one cycle with word); spikes are at least 2 cycles apart, so the
// queue never holds more than 3.
module ifm_encoder (
  input  logic        clk,
  input  logic        rst_n,   // asynchronous assert, synchronous release
  input  logic        spike,
  input  logic        under,
  output logic [11:0] word,
  output logic        strobe
);
  localparam logic [11:0] SATURATED = 12'd4095;
  localparam logic [11:0] MARKER    = 12'd1;
  localparam logic [11:0] RESTART   = 12'd2;   // count after a 4095 word

  // reset: asserted at once, released on a rising edge through two flops
  logic rst_meta, rst_sync_n;
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) {rst_sync_n, rst_meta} <= 2'b00;
    else        {rst_sync_n, rst_meta} <= {rst_meta, 1'b1};

  // falling-edge samples of the modulator's outputs
  logic spike_fall, under_fall;
  always_ff @(negedge clk or negedge rst_sync_n)
    if (!rst_sync_n) {spike_fall, under_fall} <= 2'b00;
    else             {spike_fall, under_fall} <= {spike, under};

  // interval count and window state
  logic        started;      // a spike has opened a window since reset
  logic [11:0] count;        // cycles since the window opened (or restarted)
  logic        under_seen;   // UNDER sampled in the open window

  // the words this edge adds, in order (at most three)
  logic [1:0]  n_new;
  logic [11:0] new0, new1, new2;
  logic [11:0] count_next;

  always_comb begin
    n_new = 2'd0;
    new0 = '0; new1 = '0; new2 = '0;
    count_next = count + 12'd1;
    if (started) begin
      if (spike_fall) begin
        // spike: close the window (after a 4095 word when the count is full)
        if (count == SATURATED) begin
          new0 = SATURATED;
          if (under_seen || under_fall) begin
            new1 = MARKER; new2 = RESTART; n_new = 2'd3;
          end else begin
            new1 = RESTART; n_new = 2'd2;
          end
        end else if (under_seen || under_fall) begin
          new0 = MARKER; new1 = count; n_new = 2'd2;
        end else begin
          new0 = count; n_new = 2'd1;
        end
        count_next = 12'd1;
      end else if (count == SATURATED) begin
        new0 = SATURATED; n_new = 2'd1;
        count_next = RESTART + 12'd1;
      end
    end else if (spike_fall) begin
      count_next = 12'd1;            // the first spike opens the first window
    end else begin
      count_next = 12'd1;            // nothing counts before the first spike
    end
  end

  always_ff @(posedge clk or negedge rst_sync_n)
    if (!rst_sync_n) begin
      started <= 1'b0;
      count <= 12'd1;
      under_seen <= 1'b0;
    end else begin
      count <= count_next;
      if (spike_fall) begin
        started <= 1'b1;
        under_seen <= 1'b0;
      end else if (under_fall && started) begin
        under_seen <= 1'b1;
      end
    end

  // output queue: 4 words; one leaves a cycle
  logic [11:0] queue [4];
  logic [2:0]  fill;
  logic [2:0]  fill_left;
  always_comb fill_left = (fill != 3'd0) ? fill - 3'd1 : 3'd0;

  always_ff @(posedge clk or negedge rst_sync_n)
    if (!rst_sync_n) begin
      fill <= 3'd0;
      word <= '0;
      strobe <= 1'b0;
      for (int i = 0; i < 4; i++) queue[i] <= '0;
    end else begin
      // the head leaves
      strobe <= (fill != 3'd0);
      word <= (fill != 3'd0) ? queue[0] : word;
      for (int i = 0; i < 3; i++) queue[i] <= queue[i + 1];
      queue[3] <= '0;
      // this edge's words join behind what is left
      if (n_new >= 2'd1) queue[fill_left[1:0]] <= new0;
      if (n_new >= 2'd2) queue[fill_left[1:0] + 2'd1] <= new1;
      if (n_new == 2'd3) queue[fill_left[1:0] + 2'd2] <= new2;
      fill <= fill_left + {1'b0, n_new};
    end
endmodule
