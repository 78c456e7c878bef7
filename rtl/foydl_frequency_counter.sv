// Counts fcount_clk edges over a whole number of reference cycles.
// The gate is made in the clk50 domain and synchronised into the fcount_clk
// domain, which counts while it sees the gate and echoes it back. The count
// is taken into clk50 only after the echo has fallen, so it is static then.

module foydl_frequency_counter #(
  parameter int ShortCycles   = 8,
  parameter int LongCycles    = 32,
  parameter int TimeoutCycles = 16
) (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       fcount_clk,
  input  logic       start,
  input  logic       long_window,
  output logic       done,
  output logic       idle,
  output logic [8:0] value
);

  typedef enum logic [1:0] {IDLE, GATE, DRAIN} phase_t;

  phase_t     phase;
  logic       gate;
  logic [5:0] remaining;
  logic [4:0] timeout;
  logic       echo_seen;
  logic       echo;

  // fcount_clk domain
  logic [2:0] gate_sync;
  logic [8:0] count;

  // The clk50 reset releases asynchronously to fcount_clk; the gate is low
  // then, so no count flop can change on that edge.
  always_ff @(posedge fcount_clk or negedge rst_n) begin
    if (!rst_n) begin
      gate_sync <= '0;
      count     <= '0;
    end else begin
      gate_sync <= {gate_sync[1:0], gate};
      if (gate_sync[1] && !gate_sync[2])
        count <= 9'd1;
      else if (gate_sync[1] && count != 9'h1ff)
        count <= count + 9'd1;
    end
  end

  foydl_sync echo_sync (
    .clk  (clk),
    .rst_n(rst_n),
    .in   (gate_sync[2]),
    .out  (echo)
  );

  // gate and read-back
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      phase     <= IDLE;
      gate      <= 1'b0;
      remaining <= '0;
      timeout   <= '0;
      echo_seen <= 1'b0;
      done      <= 1'b0;
      value     <= '0;
    end else begin
      done <= 1'b0;
      case (phase)
        IDLE: begin
          if (start) begin
            gate      <= 1'b1;
            remaining <= 6'(long_window ? LongCycles - 1 : ShortCycles - 1);
            echo_seen <= 1'b0;
            phase     <= GATE;
          end
        end
        GATE: begin
          if (echo)
            echo_seen <= 1'b1;
          if (remaining == 0) begin
            gate    <= 1'b0;
            timeout <= 5'(TimeoutCycles);
            phase   <= DRAIN;
          end else begin
            remaining <= remaining - 6'd1;
          end
        end
        DRAIN: begin
          if (echo)
            echo_seen <= 1'b1;
          if (echo_seen && !echo) begin
            value <= count;
            done  <= 1'b1;
            phase <= IDLE;
          end else if (timeout == 0) begin
            // no echo back: the ring is not running
            value <= '0;
            done  <= 1'b1;
            phase <= IDLE;
          end else begin
            timeout <= timeout - 5'd1;
          end
        end
        default: phase <= IDLE;
      endcase
    end
  end

  assign idle = phase == IDLE;

endmodule
