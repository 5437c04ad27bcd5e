// Self-test sequencer of the brown-out monitor, run from the 1 MHz CLK.
module gvw_seq (
  input  logic CLK,
  input  logic REF_OK,     // asynchronous reset, active low
  input  logic ST,         // asynchronous request
  input  logic CMP_OK,     // asynchronous, from the comparator
  output logic TEST_EN,
  output logic TEST_SEL,
  output logic TEST_HOLD,
  output logic ATB_EN,
  output logic PASS,
  output logic FAIL
);

  localparam int unsigned STEP_CYCLES = 8;

  typedef enum logic [2:0] {
    IDLE    = 3'd0,
    LOW     = 3'd1,  // TLO on the comparator, CMP_OK must read low
    HIGH    = 3'd2,  // THI on the comparator, CMP_OK must read high
    BUS     = 3'd3,  // VREF on ATB, result at the end
    SETTLE  = 3'd4,  // ATB held until ST falls
    RELEASE = 3'd5   // ATB open, reset latch still held
  } state_t;

  // RESET SYNCHRONISER
  // REF_OK low clears everything at once, with or without CLK; its rise is
  // taken on CLK so that no register leaves reset on a different edge.
  logic [1:0] ready_sync;
  logic       rst_n;

  always_ff @(posedge CLK or negedge REF_OK)
    if (!REF_OK) ready_sync <= 2'b00;
    else         ready_sync <= {ready_sync[0], 1'b1};

  assign rst_n = ready_sync[1];

  // INPUT SYNCHRONISERS
  // The ST stages reset high, so that an ST already high when REF_OK rises is
  // not taken for a request. A test needs ST seen low, then high, after reset.
  logic [1:0] st_sync;
  logic [1:0] cmp_sync;
  logic       st_last;

  always_ff @(posedge CLK or negedge rst_n)
    if (!rst_n) begin
      st_sync  <= 2'b11;
      cmp_sync <= 2'b00;
      st_last  <= 1'b1;
    end else begin
      st_sync  <= {st_sync[0], ST};
      cmp_sync <= {cmp_sync[0], CMP_OK};
      st_last  <= st_sync[1];
    end

  wire st      = st_sync[1];
  wire st_rise = st_sync[1] && !st_last;
  wire cmp_ok  = cmp_sync[1];

  // SEQUENCE
  state_t     state;
  logic [2:0] count;
  logic       low_ok;
  logic       high_ok;

  always_ff @(posedge CLK or negedge rst_n)
    if (!rst_n) begin
      state  <= IDLE;
      count  <= '0;
      low_ok  <= 1'b0;
      high_ok <= 1'b0;
      PASS   <= 1'b0;
      FAIL   <= 1'b0;
    end else begin
      count <= count + 3'd1;
      case (state)
        IDLE:
          if (st_rise) begin
            state <= LOW;
            count <= '0;
            PASS  <= 1'b0;
            FAIL  <= 1'b0;
          end
        LOW:
          if (count == 3'(STEP_CYCLES - 1)) begin
            state  <= HIGH;
            low_ok <= !cmp_ok;
          end
        HIGH:
          if (count == 3'(STEP_CYCLES - 1)) begin
            state   <= BUS;
            high_ok <= cmp_ok;
          end
        BUS:
          if (count == 3'(STEP_CYCLES - 1)) begin
            state <= SETTLE;
            PASS  <= low_ok && high_ok;
            FAIL  <= !(low_ok && high_ok);
          end
        SETTLE:
          if (!st) begin
            state <= RELEASE;
            count <= '0;
          end
        RELEASE:
          if (count == 3'd1) state <= IDLE;
        default:
          state <= IDLE;
      endcase
    end

  // OUTPUTS
  // Registered decodes, so that no glitch reaches the switches.
  always_ff @(posedge CLK or negedge rst_n)
    if (!rst_n) begin
      TEST_EN   <= 1'b0;
      TEST_SEL  <= 1'b0;
      TEST_HOLD <= 1'b0;
      ATB_EN    <= 1'b0;
    end else begin
      TEST_EN   <= 1'b0;
      TEST_SEL  <= 1'b0;
      TEST_HOLD <= 1'b1;
      ATB_EN    <= 1'b0;
      unique case (state)
        IDLE:    TEST_HOLD <= st_rise;
        LOW:     TEST_EN   <= 1'b1;
        HIGH:    begin TEST_EN <= 1'b1; TEST_SEL <= 1'b1; end
        BUS:     ATB_EN    <= 1'b1;
        SETTLE:  ATB_EN    <= st;
        RELEASE: TEST_HOLD <= !(count == 3'd1);
        default: TEST_HOLD <= 1'b0;
      endcase
    end

endmodule
