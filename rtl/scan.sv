// Threshold register and test-mode threshold scan of one channel.

module scan (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       test_en,
    input  logic       thr_load,
    input  logic [5:0] thr_code,
    input  logic       thr_large,
    input  logic [4:0] n_inject,
    input  logic [5:0] code_start,
    input  logic [5:0] code_stop,
    input  logic [5:0] code_step,   // zero steps as one
    input  logic       hit,
    output logic [5:0] code,
    output logic       \large ,     // large-SiPM setting, escaped as large is a keyword
    output logic       inject,
    output logic       done,
    output logic [5:0] result,
    output logic       valid,
    output logic [4:0] count        // hits of the last finished code
);

  // TIMING IN CLOCKS (50 MHz)
  localparam logic [6:0] SETTLE_LAST   = 7'd99;  // 2 us after a code change
  localparam logic [6:0] SETTLE_ARM    = 7'd97;
  localparam logic [6:0] PERIOD_LAST   = 7'd49;  // 1 us between injections
  localparam logic [6:0] PULSE_LAST    = 7'd14;  // inject high for 300 ns
  localparam logic [6:0] SAMPLE_CLOCK  = 7'd45;
  localparam logic [6:0] CLEAR_CLOCK   = 7'd46;
  localparam logic [6:0] ARM_CLOCK     = 7'd47;
  localparam logic [5:0] RESET_THRESHOLD = 6'd5;

  typedef enum logic [1:0] {
    IDLE,
    SETTLE,
    INJECTING,
    FINISHED
  } state_t;

  state_t     state;
  logic [6:0] timer;
  logic [4:0] inject_index;
  logic [6:0] scan_code;      // one bit wider than code, so the scan cannot wrap
  logic [4:0] hits;
  logic       seen_high;
  logic       capture_clear;
  logic [5:0] threshold;

  // THRESHOLD REGISTER AND SETTING
  // Clocked outside the scan gate, so a write lands with test_en low.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      threshold <= RESET_THRESHOLD;
      \large    <= 1'b0;
    end else if (thr_load) begin
      threshold <= thr_code;
      \large    <= thr_large;
    end
  end

  // TEST ENABLE SYNCHRONISER
  logic test_sync;

  synchroniser test_synchroniser (
      .clk  (clk),
      .rst_n(rst_n),
      .d    (test_en),
      .q    (test_sync)
  );

  // HIT CAPTURE
  // The capture flop is cleared between injections and released two clocks
  // before inject rises, well ahead of any hit that the injection can cause.
  // A hit during the clear is dropped on purpose, and one at the release is
  // resolved by the synchroniser long before the single sample, which comes
  // before the next clear, so each capture is counted once.
  logic captured, hit_sync;
  logic capture_reset_n;

  assign capture_reset_n = rst_n & ~capture_clear;

  always_ff @(posedge hit or negedge capture_reset_n) begin
    if (!capture_reset_n) captured <= 1'b0;
    else captured <= 1'b1;
  end

  synchroniser hit_synchroniser (
      .clk  (clk),
      .rst_n(rst_n),
      .d    (captured),
      .q    (hit_sync)
  );

  // SCAN DECISIONS
  logic       scan_enable;
  logic       last_injection;
  logic       code_low;
  logic [6:0] step;
  logic [6:0] next_code;
  logic       bad_range;

  assign scan_enable    = test_sync | (state != IDLE);
  assign last_injection = ({1'b0, inject_index} + 6'd1) >= {1'b0, n_inject};
  assign code_low       = {hits, 1'b0} < {1'b0, n_inject};
  assign step           = (code_step == 6'd0) ? 7'd1 : {1'b0, code_step};
  assign next_code      = scan_code + step;
  assign bad_range      = (n_inject == 5'd0) | (code_start > code_stop);

  // SCAN STATE
  // Gated with scan_enable, except the threshold and the synchronisers.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state         <= IDLE;
      timer         <= 7'd0;
      inject_index  <= 5'd0;
      scan_code     <= 7'd0;
      hits          <= 5'd0;
      seen_high     <= 1'b0;
      capture_clear <= 1'b1;
      inject        <= 1'b0;
      done          <= 1'b0;
      result        <= 6'd0;
      valid         <= 1'b0;
      count         <= 5'd0;
    end else if (scan_enable) begin
      case (state)
        IDLE: begin
          valid        <= 1'b0;
          result       <= 6'd0;
          count        <= 5'd0;
          hits         <= 5'd0;
          seen_high    <= 1'b0;
          inject_index <= 5'd0;
          timer        <= 7'd0;
          scan_code    <= {1'b0, code_start};
          if (bad_range) begin
            done  <= 1'b1;
            state <= FINISHED;
          end else begin
            done  <= 1'b0;
            state <= SETTLE;
          end
        end

        SETTLE: begin
          if (!test_sync) begin
            capture_clear <= 1'b1;
            valid         <= 1'b0;
            state         <= IDLE;
          end else if (timer == SETTLE_LAST) begin
            timer  <= 7'd0;
            inject <= 1'b1;
            state  <= INJECTING;
          end else begin
            timer <= timer + 7'd1;
            if (timer == SETTLE_ARM) capture_clear <= 1'b0;
          end
        end

        // Leaving test mode drops inject at once, so the plate is released
        // to tp before the clock stops.
        INJECTING: begin
          if (!test_sync) begin
            inject        <= 1'b0;
            capture_clear <= 1'b1;
            valid         <= 1'b0;
            state         <= IDLE;
          end else begin
            timer <= (timer == PERIOD_LAST) ? 7'd0 : timer + 7'd1;
            if (timer == PULSE_LAST) inject <= 1'b0;
            if (timer == SAMPLE_CLOCK && hit_sync) hits <= hits + 5'd1;
            if (timer == CLEAR_CLOCK) capture_clear <= 1'b1;
            if (timer == ARM_CLOCK && !last_injection) capture_clear <= 1'b0;

            if (timer == PERIOD_LAST) begin
              if (!last_injection) begin
                inject_index <= inject_index + 5'd1;
                inject       <= 1'b1;
              end else begin
                count        <= hits;
                hits         <= 5'd0;
                inject_index <= 5'd0;
                if (!code_low) seen_high <= 1'b1;
                if (code_low && seen_high && !valid) begin
                  result <= scan_code[5:0];
                  valid  <= 1'b1;
                end

                if (next_code > {1'b0, code_stop}) begin
                  done  <= 1'b1;
                  state <= FINISHED;
                end else begin
                  scan_code <= next_code;
                  state     <= SETTLE;
                end
              end
            end
          end
        end

        FINISHED: begin
          if (!test_sync) state <= IDLE;
        end
      endcase
    end
  end

  // DAC CODE
  assign code = (state == SETTLE || state == INJECTING) ? scan_code[5:0] : threshold;

endmodule
