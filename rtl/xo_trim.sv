// Production trim of the oscillator's load code. Each measurement counts clk_osc cycles while a gate of
// `window` clk_ref cycles is open, and a successive-approximation search sets the code from B5 down,
// keeping a bit when the count exceeds `target`. The found code and its upper neighbour are then measured
// again and the nearer count wins. Both ends of the gate cross into the oscillator domain through the same
// synchroniser, and the reference window starts only once the oscillator domain has answered, so a clock
// that is late or missing can neither shorten a window nor hang the search.

module xo_trim (
  input  logic        clk_ref,
  input  logic        rst_n,
  input  logic        start,
  input  logic        clk_osc,
  input  logic [25:0] window,
  input  logic [25:0] target,
  output logic [5:0]  code,
  output logic [25:0] count,
  output logic        busy,
  output logic        done,
  output logic        error
);

  // Reset release on clk_ref
  logic [1:0] reset_sync;
  logic       reset_n;

  always_ff @(posedge clk_ref or negedge rst_n)
    if (!rst_n) reset_sync <= 2'b00;
    else        reset_sync <= {reset_sync[0], 1'b1};

  assign reset_n = reset_sync[1];

  // Oscillator domain
  // The oscillator flops leave reset with every input at its reset value, so
  // the release needs no synchroniser of its own in this domain.
  logic        arm, gate;
  logic [1:0]  arm_osc, gate_osc;
  logic [25:0] cycles;

  always_ff @(posedge clk_osc or negedge reset_n)
    if (!reset_n) begin
      arm_osc  <= 2'b00;
      gate_osc <= 2'b00;
      cycles   <= '0;
    end else begin
      arm_osc  <= {arm_osc[0], arm};
      gate_osc <= {gate_osc[0], gate};
      if (!arm_osc[1])
        cycles <= '0;
      else if (gate_osc[1] && !(&cycles))
        cycles <= cycles + 26'd1;
    end

  // Answers back on clk_ref
  logic [1:0] arm_back, gate_back;
  logic       opened, gate_seen_osc;

  always_ff @(posedge clk_ref or negedge reset_n)
    if (!reset_n) begin
      arm_back  <= 2'b00;
      gate_back <= 2'b00;
    end else begin
      arm_back  <= {arm_back[0], arm_osc[1]};
      gate_back <= {gate_back[0], gate_osc[1]};
    end

  assign opened        = arm_back[1];
  assign gate_seen_osc = gate_back[1];

  // Measurement and search
  localparam logic [2:0] IDLE   = 3'd0,
                         CLEAR  = 3'd1,
                         ARM    = 3'd2,
                         OPEN   = 3'd3,
                         CLOSE  = 3'd4,
                         DECIDE = 3'd5;

  localparam logic [1:0] BITS   = 2'd0,
                         LOWER  = 2'd1,
                         UPPER  = 2'd2;

  logic [2:0]  state;
  logic [1:0]  phase;
  logic [2:0]  bit_index;
  logic [5:0]  found;
  logic [25:0] lower_count;
  logic [26:0] timer, timeout;
  logic        start_last, gate_seen;
  logic [25:0] lower_distance, upper_distance;
  logic [5:0]  kept;

  // Two window lengths, and never less than a few synchroniser round trips
  assign timeout = (window < 26'd32) ? 27'd64 : {window, 1'b0};

  assign lower_distance = (lower_count > target) ? lower_count - target : target - lower_count;
  assign upper_distance = (count > target) ? count - target : target - count;

  // More load lowers the frequency, so a high count keeps the bit
  assign kept = (count > target) ? code : found;

  always_ff @(posedge clk_ref or negedge reset_n)
    if (!reset_n) begin
      state       <= IDLE;
      phase       <= BITS;
      bit_index   <= 3'd5;
      found       <= '0;
      lower_count <= '0;
      timer       <= '0;
      start_last  <= 1'b0;
      gate_seen   <= 1'b0;
      arm         <= 1'b0;
      gate        <= 1'b0;
      code        <= '0;
      count       <= '0;
      busy        <= 1'b0;
      done        <= 1'b0;
      error       <= 1'b0;
    end else begin
      start_last <= start;
      timer      <= timer + 27'd1;

      case (state)
        IDLE:
          if (start && !start_last) begin
            phase     <= BITS;
            bit_index <= 3'd5;
            found     <= '0;
            code      <= 6'b100000;
            busy      <= 1'b1;
            done      <= 1'b0;
            error     <= 1'b0;
            timer     <= '0;
            state     <= CLEAR;
          end

        // Wait for the oscillator domain to drop the last gate and clear its count
        CLEAR:
          if (!opened && !gate_seen_osc) begin
            arm   <= 1'b1;
            timer <= '0;
            state <= ARM;
          end

        // The window starts only when the oscillator domain has answered
        ARM:
          if (opened) begin
            gate  <= 1'b1;
            timer <= 27'd1;
            state <= OPEN;
          end

        OPEN:
          if (timer >= {1'b0, window}) begin
            gate      <= 1'b0;
            gate_seen <= 1'b0;
            timer     <= '0;
            state     <= CLOSE;
          end

        // The count is steady once the closed gate has come back
        CLOSE:
          if (gate_seen_osc)
            gate_seen <= 1'b1;
          else if (gate_seen) begin
            arm   <= 1'b0;
            count <= cycles;
            state <= DECIDE;
          end

        DECIDE: begin
          timer <= '0;
          state <= CLEAR;

          case (phase)
            BITS: begin
              found <= kept;
              if (bit_index == 3'd0) begin
                phase <= LOWER;
                code  <= kept;
              end else begin
                bit_index <= bit_index - 3'd1;
                code      <= kept | (6'd1 << (bit_index - 3'd1));
              end
            end

            LOWER: begin
              lower_count <= count;
              if (&found) begin
                busy  <= 1'b0;
                done  <= 1'b1;
                state <= IDLE;
              end else begin
                phase <= UPPER;
                code  <= found + 6'd1;
              end
            end

            default: begin
              if (upper_distance < lower_distance) begin
                found <= code;
              end else begin
                code  <= found;
                count <= lower_count;
              end
              busy  <= 1'b0;
              done  <= 1'b1;
              state <= IDLE;
            end
          endcase
        end

        default: state <= IDLE;
      endcase

      // A toggle that has not come back within two window lengths ends the search
      if ((state == CLEAR || state == ARM || state == CLOSE) && timer >= timeout) begin
        arm   <= 1'b0;
        gate  <= 1'b0;
        busy  <= 1'b0;
        error <= 1'b1;
        state <= IDLE;
      end
    end

endmodule
