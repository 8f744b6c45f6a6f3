// ifm_model_tb: the main bench's stimulus around the real-number model.
// CLK rises at k T (edge k) and falls at k T + T/2; the input is
// amp sin(2 pi f t), plus up to two more tones (amp2, fsig2, amp3, fsig3),
// stepped every T/steps. The model logs each spike's edge to
// +spike_log=FILE; the bench stops after +periods=N periods of fsig.
//   +t_clk_ns=T +fsig=F +amp=A +periods=N [+steps=50] [+sub=0]
//   [+amp2=A2 +fsig2=F2] [+amp3=A3 +fsig3=F3] plus the model's own
`timescale 1ns/1ps
module ifm_model_tb;
  real t_clk_ns, fsig, amp, t_stop_ns, t_step_ns;
  real amp2, fsig2, amp3, fsig3;
  int periods, steps, sub_level;
  logic clk, sub;
  real vin;
  wire spike, under;
  real vint;

  ifm_model dut (.clk(clk), .sub(sub), .vin(vin), .spike(spike), .under(under), .vint(vint));

  initial begin
    if (!$value$plusargs("t_clk_ns=%f", t_clk_ns)) $fatal(1, "tb: +t_clk_ns missing");
    if (!$value$plusargs("fsig=%f", fsig)) $fatal(1, "tb: +fsig missing");
    if (!$value$plusargs("amp=%f", amp)) $fatal(1, "tb: +amp missing");
    if (!$value$plusargs("periods=%d", periods)) $fatal(1, "tb: +periods missing");
    if (!$value$plusargs("steps=%d", steps)) steps = 50;
    if (!$value$plusargs("sub=%d", sub_level)) sub_level = 0;
    amp2 = 0.0; fsig2 = 0.0; amp3 = 0.0; fsig3 = 0.0;
    if ($value$plusargs("amp2=%f", amp2) != $value$plusargs("fsig2=%f", fsig2)) $fatal(1, "tb: +amp2 and +fsig2 go together");
    if ($value$plusargs("amp3=%f", amp3) != $value$plusargs("fsig3=%f", fsig3)) $fatal(1, "tb: +amp3 and +fsig3 go together");
    if (!(t_clk_ns > 0.0 && fsig > 0.0 && periods > 0 && steps > 0 && fsig2 >= 0.0 && fsig3 >= 0.0))
      $fatal(1, "tb: bad stimulus");
    if (sub_level != 0 && sub_level != 1) $fatal(1, "tb: +sub is 0 or 1");
    sub = (sub_level == 1);
    t_stop_ns = periods / fsig * 1e9;
    t_step_ns = t_clk_ns / steps;
    clk = 1'b0;
    vin = 0.0;
  end

  initial begin
    #0;
    forever begin
      clk = 1'b1;
      #(t_clk_ns / 2.0);
      clk = 1'b0;
      #(t_clk_ns / 2.0);
    end
  end

  initial begin : stimulus
    int n;
    #0;
    n = 0;
    while (n * t_step_ns < t_stop_ns) begin
      vin = amp * $sin(2.0 * 3.14159265358979 * fsig * n * t_step_ns * 1e-9)
          + amp2 * $sin(2.0 * 3.14159265358979 * fsig2 * n * t_step_ns * 1e-9)
          + amp3 * $sin(2.0 * 3.14159265358979 * fsig3 * n * t_step_ns * 1e-9);
      #(t_step_ns);
      n++;
    end
    $display("tb: %0d clock periods, %0d input steps", $rtoi(t_stop_ns / t_clk_ns), n);
    $finish;
  end
endmodule
