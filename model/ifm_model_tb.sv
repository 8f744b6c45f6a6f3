// ifm_model_tb: the main bench's stimulus around the real-number model.
// CLK rises at k T (edge k) and falls at k T + T/2; the input is
// amp sin(2 pi f t), stepped every T/steps. The model logs each spike's edge
// to +spike_log=FILE; the bench stops after +periods=N signal periods.
//   +t_clk_ns=T +fsig=F +amp=A +periods=N [+steps=50] plus the model's own
`timescale 1ns/1ps
module ifm_model_tb;
  real t_clk_ns, fsig, amp, t_stop_ns, t_step_ns;
  int periods, steps;
  logic clk;
  real vin;
  wire spike, under;
  real vint;

  ifm_model dut (.clk(clk), .vin(vin), .spike(spike), .under(under), .vint(vint));

  initial begin
    if (!$value$plusargs("t_clk_ns=%f", t_clk_ns)) $fatal(1, "tb: +t_clk_ns missing");
    if (!$value$plusargs("fsig=%f", fsig)) $fatal(1, "tb: +fsig missing");
    if (!$value$plusargs("amp=%f", amp)) $fatal(1, "tb: +amp missing");
    if (!$value$plusargs("periods=%d", periods)) $fatal(1, "tb: +periods missing");
    if (!$value$plusargs("steps=%d", steps)) steps = 50;
    if (!(t_clk_ns > 0.0 && fsig > 0.0 && periods > 0 && steps > 0)) $fatal(1, "tb: bad stimulus");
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
      vin = amp * $sin(2.0 * 3.14159265358979 * fsig * n * t_step_ns * 1e-9);
      #(t_step_ns);
      n++;
    end
    $display("tb: %0d clock periods, %0d input steps", $rtoi(t_stop_ns / t_clk_ns), n);
    $finish;
  end
endmodule
