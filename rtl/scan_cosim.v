// Scan logic packed into one input and one output vector for d_cosim.

module scan_cosim (
    input  wire [30:0] stimulus,
    output wire [20:0] response
);

  wire [5:0] code;
  wire       large_setting;
  wire       inject;
  wire       done;
  wire [5:0] result;
  wire       valid;
  wire [4:0] count;

  // A 31-bit vector keeps the shim's bit masks inside one int, so only four
  // n_inject bits (up to 15 injections) and three step bits are carried.
  scan scan_logic (
      .clk       (stimulus[30]),
      .rst_n     (stimulus[29]),
      .test_en   (stimulus[28]),
      .thr_load  (stimulus[27]),
      .thr_code  (stimulus[26:21]),
      .thr_large (stimulus[20]),
      .n_inject  ({1'b0, stimulus[19:16]}),
      .code_start(stimulus[15:10]),
      .code_stop (stimulus[9:4]),
      .code_step ({3'b000, stimulus[3:1]}),
      .hit       (stimulus[0]),
      .code      (code),
      .\large    (large_setting),
      .inject    (inject),
      .done      (done),
      .result    (result),
      .valid     (valid),
      .count     (count)
  );

  assign response = {code, large_setting, inject, done, valid, result, count};

endmodule
