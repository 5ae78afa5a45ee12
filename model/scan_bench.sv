// Full threshold scan of the channel model by the scan logic, as the tester runs it.

`timescale 1ns / 1ps

module scan_bench;

  logic       clk = 1'b0;
  logic       rst_n = 1'b0;
  logic       test_en = 1'b0;
  logic       thr_load = 1'b0;
  logic       thr_large = 1'b0;
  logic       hit;
  logic [5:0] code;
  logic       \large ;
  logic       inject;
  logic       done;
  logic [5:0] result;
  logic       valid;
  logic [4:0] count;
  integer     seed = 1;
  integer     curve;
  string      curve_file;
  string      pulse_file;

  always #10 clk = ~clk;  // 50 MHz bench clock

  channel_model channel (
      .code  (code),
      .inject(inject),
      .\large (\large ),
      .hit   (hit)
  );

  scan scan_logic (
      .clk       (clk),
      .rst_n     (rst_n),
      .test_en   (test_en),
      .thr_load  (thr_load),
      .thr_code  (6'd5),
      .thr_large (thr_large),
      .n_inject  (5'd8),
      .code_start(6'd0),
      .code_stop (6'd63),
      .code_step (6'd1),
      .hit       (hit),
      .code      (code),
      .\large    (\large ),
      .inject    (inject),
      .done      (done),
      .result    (result),
      .valid     (valid),
      .count     (count)
  );

  // HIT COUNT OF EACH CODE
  // count holds the hits of the code just left, from the clock edge that moves code on.
  logic [5:0] scanned_code;
  integer     injections = 0;
  always @(posedge inject) injections <= injections + 1;
  always @(posedge clk) begin
    #1;
    if (code != scanned_code) begin
      if (injections > 0 && curve != 0) $fdisplay(curve, "%0d %0d %0d", scanned_code, count, injections);
      injections = 0;
    end
    scanned_code <= code;
  end

  // INJECTED PULSE SHAPE
  // vt above rest per coulomb, every 0.2 ns for 40 ns
  task automatic write_pulse(input string name);
    integer file;
    file = $fopen(name, "w");
    for (int sample = 0; sample < 200; sample++)
      $fdisplay(file, "%e %e", sample * 0.2e-9, channel.pulse_injected[sample * 20]);
    $fclose(file);
  endtask

  initial begin
    curve = 0;
    if ($value$plusargs("curve=%s", curve_file)) curve = $fopen(curve_file, "w");
    #100 rst_n = 1'b1;

    // SETTING
    // +large writes the bit with the reset threshold code, and the model rebuilds its
    // responses when the register's large output changes.
    if ($test$plusargs("large")) begin
      @(negedge clk);
      thr_large = 1'b1;
      thr_load = 1'b1;
      @(negedge clk);
      thr_load = 1'b0;
      #1;
      if (\large  !== 1'b1 || !channel.built_large) begin
        $display("the large setting did not reach the model");
        $fatal(1);
      end
    end

    #1;
    $display("model_peak_mv = %.4f", channel.peak_1pe_v * 1e3);
    $display("model_lsb_mv = %.4f", channel.lsb_v * 1e3);
    if ($value$plusargs("pulse=%s", pulse_file)) write_pulse(pulse_file);
    if ($test$plusargs("peak_only")) $finish;

    #(200 - $realtime) test_en = 1'b1;
    wait (done);
    #100;
    $display("model_valid = %0d", valid);
    $display("model_code = %0d", result);
    if (curve != 0) $fclose(curve);
    $finish;
  end

  // A full scan takes 64 codes of 2 us and eight 1 us injections, about 640 us.
  initial begin
    #2ms;
    $display("scan did not finish");
    $fatal(1);
  end

endmodule
