// ifm_encoder_tb: self-checking bench of the interval encoder, fed by the
// real-number modulator model (model/ifm_model.sv) in fast mode.
//
// Record (T = +t_clk_ns): reset from time 0 to 2.3 T; a 100 mV sine at
// +fsig for 1,200 cycles; an overload of -0.4 V for 5,000 cycles (no spike
// for over 4,095 cycles, VINT below VRST: UNDER); the sine again, with
// rst_n pulled low mid-record for 3.3 cycles (asynchronously, mid-cycle);
// 1,000 cycles more.
//
// Reference: from the model's own decisions at each rising edge (fire_k,
// under_k, the spike log's events), the words that the format gives:
//   window = spike to spike; word = edges between them, 2..4094;
//   4095 when 4,095 edges pass with no spike, standing for 4,093 of them
//   (the count goes on from 2); a spike on the 4,095th edge: 4095 then 2;
//   marker 1 just before the word that closes a window that saw UNDER;
//   no word for the first spike after reset. Decisions count once the
//   encoder's reset has been released for two rising edges.
// The pins' timing as the tag sees it: SPIKE and UNDER reach the encoder
// 1 to 100 ns after the modulator's edge (the model's own delay plus a
// seeded 0-96 ns more, drawn at each change), and the encoder's clock is
// CLK 40 ns later (the tag's clock tree), so a register that sampled them on
// the rising edge would take some spikes a cycle early and others not (R5).
// Each strobed word is checked against the head of the expected list, in
// order. Prints failures (wrong, unexpected or missing words, and a record
// that missed one of the cases above) and reset_unknowns (X or Z on word or
// strobe at any clock edge once reset is released).
`timescale 1ns/1ps
module ifm_encoder_tb;
  localparam int N_SINE_A = 1200;
  localparam int N_OVER = 5000;
  localparam int N_SINE_C = 1500;
  localparam int N_SINE_D = 1000;
  localparam real RESET_AT = 7700.4;     // cycles, mid-record
  localparam real RESET_CYCLES = 3.3;
  localparam int DRAIN = 8;              // cycles for the queue to empty at the end
  localparam real CLOCK_SKEW_NS = 40.0;  // the encoder's clock after CLK
  localparam int EXTRA_DELAY_NS = 96;    // most added to the model's pin delay

  real t_clk_ns, fsig;
  logic clk, rst_n;
  real vin;
  wire spike, under;
  real vint;
  logic [11:0] word;
  logic strobe;

  logic clk_enc, spike_in, under_in;
  int delay_seed;

  ifm_model model (.clk(clk), .vin(vin), .spike(spike), .under(under), .vint(vint));
  ifm_encoder dut (.clk(clk_enc), .rst_n(rst_n), .spike(spike_in), .under(under_in),
                   .word(word), .strobe(strobe));

  initial begin delay_seed = 7; spike_in = 1'b0; under_in = 1'b0; end
  always @(clk) clk_enc <= #(CLOCK_SKEW_NS) clk;
  always @(spike) spike_in <= #($dist_uniform(delay_seed, 0, EXTRA_DELAY_NS)) spike;
  always @(under) under_in <= #($dist_uniform(delay_seed, 0, EXTRA_DELAY_NS)) under;

  // ---- stimulus
  initial begin
    if (!$value$plusargs("t_clk_ns=%f", t_clk_ns)) $fatal(1, "tb: +t_clk_ns missing");
    if (!$value$plusargs("fsig=%f", fsig)) $fatal(1, "tb: +fsig missing");
    clk = 1'b0; rst_n = 1'b0; vin = 0.0;
  end
  initial begin
    #0;
    forever begin clk = 1'b1; #(t_clk_ns / 2.0); clk = 1'b0; #(t_clk_ns / 2.0); end
  end
  initial begin
    #0;
    #(2.3 * t_clk_ns) rst_n = 1'b1;
    #((RESET_AT - 2.3) * t_clk_ns) rst_n = 1'b0;
    #(RESET_CYCLES * t_clk_ns) rst_n = 1'b1;
  end
  initial begin : input_steps
    int n;
    real t;
    #0;
    for (n = 0; n < 50 * (N_SINE_A + N_OVER + N_SINE_C + N_SINE_D); n++) begin
      t = n * t_clk_ns / 50.0;
      if (n >= 50 * N_SINE_A && n < 50 * (N_SINE_A + N_OVER)) vin = -0.4;
      else vin = 0.1 * $sin(2.0 * 3.14159265358979 * fsig * t * 1e-9);
      #(t_clk_ns / 50.0);
    end
    #(DRAIN * t_clk_ns);
    finish_checks();
  end

  // ---- reference words from the model's decisions
  int expected [$];
  int failures, reset_unknowns, words_checked, markers, saturations, windows_marked;
  int live_from;          // first edge whose decisions count after a release
  int edge_now;
  logic started, under_seen, released_once, reset_mid_seen;
  int k_ref;
  int words_before_reset, words_after_reset;

  initial begin
    failures = 0; reset_unknowns = 0; words_checked = 0; markers = 0; saturations = 0;
    windows_marked = 0; started = 0; under_seen = 0; released_once = 0; reset_mid_seen = 0;
    live_from = 1 << 30; edge_now = -1; k_ref = 0;
    words_before_reset = 0; words_after_reset = 0;
  end

  // reset: pending words are dropped, windows start again
  always @(negedge rst_n) if ($realtime > 0) begin
    expected.delete();
    started = 0; under_seen = 0; live_from = 1 << 30;
    if (released_once) reset_mid_seen = 1;
  end
  // release: decisions count from the second rising edge after it
  always @(posedge rst_n) begin
    live_from = edge_now + 2;
    released_once = 1;
  end

  always @(posedge clk) begin : reference
    #1;   // after the model's decisions at this edge
    edge_now = model.edge_k;
    if (rst_n && edge_now >= live_from) begin
      if (model.fire_k) begin
        if (started) begin
          if (edge_now - k_ref == 4095) begin
            expected.push_back(4095); saturations++;
            k_ref = edge_now - 2;
          end
          if (under_seen || model.under_k) begin
            expected.push_back(1); windows_marked++;
          end
          expected.push_back(edge_now - k_ref);
        end
        started = 1; under_seen = 0; k_ref = edge_now;
      end else if (started) begin
        if (model.under_k) under_seen = 1;
        if (edge_now - k_ref == 4095) begin
          expected.push_back(4095); saturations++;
          k_ref = edge_now - 2;
        end
      end
    end
  end

  // ---- checks at the encoder's outputs
  always @(posedge clk_enc or negedge clk_enc) begin
    #2;
    if (released_once && rst_n && ($isunknown(word) || $isunknown(strobe))) begin
      reset_unknowns++;
      if (reset_unknowns <= 5) $display("tb: unknown output at %t: word %b strobe %b", $realtime, word, strobe);
    end
  end

  always @(posedge clk_enc) begin
    #3;
    if (rst_n && strobe === 1'b1) begin
      if (expected.size() == 0) begin
        failures++;
        $display("tb: unexpected word %0d at edge %0d", word, edge_now);
      end else begin
        if (word !== 12'(expected[0])) begin
          failures++;
          $display("tb: word %0d at edge %0d, expected %0d", word, edge_now, expected[0]);
        end
        void'(expected.pop_front());
      end
      words_checked++;
      if (word === 12'd1) markers++;
      if (reset_mid_seen) words_after_reset++; else words_before_reset++;
    end
  end

  task automatic finish_checks();
    if (expected.size() != 0) begin
      failures += expected.size();
      $display("tb: %0d expected words never came", expected.size());
    end
    // the record must hold every case it claims to test
    if (saturations == 0) begin failures++; $display("tb: no 4095 word in the record"); end
    if (markers == 0 || windows_marked == 0) begin failures++; $display("tb: no marked window in the record"); end
    if (!reset_mid_seen || words_before_reset < 10 || words_after_reset < 10) begin
      failures++; $display("tb: no reset with words before and after it");
    end
    $display("words = %0d", words_checked);
    $display("markers = %0d", markers);
    $display("saturated_words = %0d", saturations);
    $display("failures = %0d", failures);
    $display("reset_unknowns = %0d", reset_unknowns);
    $finish;
  endtask
endmodule
