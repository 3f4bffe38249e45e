// Start-up trim search for the dark CDS level.
// After cal_en we let three injection windows end while the biases and the pixel's dark level settle, then
// run two six-bit successive approximations inside the next window. The line lasts 200 clocks (10 us at
// 20 MHz), so a first window end that comes 180 clocks or more after the synchronised cal_en follows one
// that ended at most 20 clocks (1 us) before it, and counts for that window too, as the first of the three.
// The count needs nothing seen before cal_en, so it holds when rst_n rises with cal_en at power-up. The
// longest wait, for an enable just after that, is four lines less the window and 1 us before the search.
// Each trial is driven onto the DAC, strobed for two clocks from two clocks later and read one clock after
// the strobe. The first pass clears a bit on a high cmp (dark output above the target), and the second, with
// swap turning the held pair over at the comparator's inputs, clears it on a low cmp, so the comparator's own
// offset moves the two codes in opposite directions.
// The held code is (S + 1) / 2 of the codes' sum S, with the half unit enabled when S is even, and it is
// driven onto the plates in every injection window after done, while outside those windows the plates rest
// at code 16 (the DAC reaches 47 LSB up and 16 LSB down).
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
    output logic [5:0] trim,
    output logic       swap
);

  localparam logic [2:0] IDLE = 3'd0, SETTLE = 3'd1, ARM = 3'd2, SEARCH = 3'd3, TURN = 3'd4, DONE = 3'd5;
  localparam logic [1:0] SETTLE_WINDOWS = 2'd3;
  localparam logic [7:0] LATE_FIRST_END_CLOCKS = 8'd180;
  localparam logic [2:0] RECOVER_CLOCKS = 3'd3;
  localparam logic [2:0] TURN_CLOCKS = 3'd4;
  localparam logic [5:0] REST = 6'b010000;
  localparam logic [5:0] FIRST_TRIAL = 6'b100000;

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
  logic [7:0] since_enable;
  logic [5:0] code;
  logic [5:0] first_code;
  logic       half_enable;
  logic [2:0] bit_index;
  logic [2:0] step;

  // Trial after its answer. With swap up the comparator sees the pair turned over, so a low cmp means above.
  logic [5:0] decided;
  always_comb begin
    decided = code;
    if (swap ? !cmp : cmp) decided[bit_index] = 1'b0;
  end

  wire [6:0] sum = {1'b0, first_code} + {1'b0, decided};

  // A window ends now. The first end after enable counts twice when it comes LATE_FIRST_END_CLOCKS or more
  // after it, once for its own window and once for the window before.
  wire window_end = !inj_now && inj_last;
  wire [1:0] counted = (windows == 2'd0 && since_enable == LATE_FIRST_END_CLOCKS) ? 2'd2 : 2'd1;
  wire [1:0] windows_next = windows + counted;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      state        <= IDLE;
      windows      <= 2'd0;
      since_enable <= 8'd0;
      inj_last     <= 1'b0;
      code         <= REST;
      first_code   <= REST;
      half_enable  <= 1'b0;
      bit_index    <= 3'd5;
      step         <= 3'd0;
      cmp_clk      <= 1'b0;
      swap         <= 1'b0;
    end else begin
      inj_last <= inj_now;

      case (state)
        // since_enable counts the clocks from here, the edge that leaves IDLE being the first
        IDLE:
          if (enabled) begin
            state        <= SETTLE;
            windows      <= window_end ? 2'd1 : 2'd0;
            since_enable <= 8'd1;
          end

        // A window open at enable counts once it ends
        SETTLE: begin
          if (since_enable != LATE_FIRST_END_CLOCKS) since_enable <= since_enable + 8'd1;
          if (window_end) begin
            windows <= windows_next;
            if (windows_next == SETTLE_WINDOWS) state <= ARM;
          end
        end

        ARM:
          if (inj_now && !inj_last) begin
            state       <= SEARCH;
            code        <= FIRST_TRIAL;
            half_enable <= 1'b0;
            bit_index   <= 3'd5;
            step        <= 3'd0;
            swap        <= 1'b0;
          end

        // Trial bit, two settling clocks, strobe, read. The strobe lasts two clocks, so the latch has at
        // least one full clock to decide even if a clock edge reaches the logic twice.
        SEARCH: begin
          step <= step + 3'd1;
          if (step == 3'd2) cmp_clk <= 1'b1;
          if (step == 3'd4) cmp_clk <= 1'b0;
          if (step == 3'd5) begin
            step <= 3'd0;
            if (bit_index != 3'd0) begin
              bit_index <= bit_index - 3'd1;
              code      <= decided | (6'd1 << (bit_index - 3'd1));
            end else if (!swap) begin
              state      <= TURN;
              first_code <= decided;
              code       <= FIRST_TRIAL;
              bit_index  <= 3'd5;
            end else begin
              state       <= DONE;
              code        <= sum[6:1] + {5'd0, sum[0]};
              half_enable <= !sum[0];
              swap        <= 1'b0;
            end
          end
        end

        // The plates sit at the first trial through the turn. Swap waits until the hold nodes have
        // recovered from the last strobe's kickback, because charge still on its way back through the
        // follower gates would land on the wrong node of the pair.
        TURN: begin
          step <= step + 3'd1;
          if (step == RECOVER_CLOCKS - 3'd1) swap <= 1'b1;
          if (step == RECOVER_CLOCKS + TURN_CLOCKS - 3'd1) begin
            state <= SEARCH;
            step  <= 3'd0;
          end
        end

        DONE: if (!enabled) state <= IDLE;

        default: state <= IDLE;
      endcase
    end

  // The search drives its trials straight onto the plates; afterwards only inj does
  always_comb begin
    done = (state == DONE);
    if (state == SEARCH || state == TURN) dac = code;
    else if (done && inj) dac = code;
    else dac = REST;
    half = done & inj & half_enable;
    trim = code;
  end

endmodule
