// Start-up trim search for the dark CDS level.
// After cal_en we let three injection windows end while the biases and the pixel's dark level settle, then
// run a six-bit successive approximation inside the next window: each trial code is driven onto the DAC,
// the comparator is strobed two clocks later, and its answer is read one clock after the strobe (a high
// cmp means the dark output is above the target, so the bit is cleared). The code is held afterwards and
// driven onto the plates in every injection window, with the half unit. Outside those windows the plates
// rest at code 16, so the DAC reaches 47 LSB up and 16 LSB down: the dark output sits below its target
// far more often than above it.
`timescale 1ns / 1ps

module cal_sar (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       cal_en,
    input  logic       inj,
    input  logic       cmp,
    output logic [5:0] dac,
    output logic       cmp_clk,
    output logic       done,
    output logic       half,
    output logic [5:0] trim
);

  localparam logic [2:0] IDLE = 3'd0, SETTLE = 3'd1, ARM = 3'd2, SEARCH = 3'd3, DONE = 3'd4;
  localparam logic [1:0] SETTLE_WINDOWS = 2'd3;
  localparam logic [5:0] REST = 6'b010000;

  // Two-flop synchronisers for the asynchronous pins
  logic [1:0] en_sync, inj_sync;
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      en_sync  <= 2'b00;
      inj_sync <= 2'b00;
    end else begin
      en_sync  <= {en_sync[0], cal_en};
      inj_sync <= {inj_sync[0], inj};
    end

  wire enabled = en_sync[1];
  wire inj_now = inj_sync[1];

  logic [2:0] state;
  logic [1:0] windows;
  logic       inj_last;
  logic [5:0] code;
  logic [2:0] bit_index;
  logic [2:0] step;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      state     <= IDLE;
      windows   <= 2'd0;
      inj_last  <= 1'b0;
      code      <= REST;
      bit_index <= 3'd5;
      step      <= 3'd0;
      cmp_clk   <= 1'b0;
    end else begin
      inj_last <= inj_now;

      case (state)
        IDLE:
          if (enabled) begin
            state   <= SETTLE;
            windows <= 2'd0;
          end

        // A window open at enable counts once it ends, which keeps enable to done under four lines
        SETTLE:
          if (!inj_now && inj_last) begin
            windows <= windows + 2'd1;
            if (windows == SETTLE_WINDOWS - 2'd1) state <= ARM;
          end

        ARM:
          if (inj_now && !inj_last) begin
            state     <= SEARCH;
            code      <= 6'b100000;
            bit_index <= 3'd5;
            step      <= 3'd0;
          end

        // Trial bit, two settling clocks, strobe, read
        SEARCH: begin
          step <= step + 3'd1;
          if (step == 3'd2) cmp_clk <= 1'b1;
          if (step == 3'd3) cmp_clk <= 1'b0;
          if (step == 3'd4) begin
            step <= 3'd0;
            if (cmp) code[bit_index] <= 1'b0;
            if (bit_index == 3'd0) state <= DONE;
            else begin
              bit_index             <= bit_index - 3'd1;
              code[bit_index-3'd1] <= 1'b1;
            end
          end
        end

        DONE: if (!enabled) state <= IDLE;

        default: state <= IDLE;
      endcase
    end

  // The search drives its trials straight onto the plates; afterwards only inj does
  always_comb begin
    done = (state == DONE);
    if (state == SEARCH) dac = code;
    else if (done && inj) dac = code;
    else dac = REST;
    half = done & inj;
    trim = code;
  end

endmodule
