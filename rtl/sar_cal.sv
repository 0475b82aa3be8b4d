// Successive-approximation controller for the start-up offset trim.
`timescale 1ns/1ps

module sar_cal (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       cal_en,
  input  logic       comp,
  output logic       cal,
  output logic       equalize,
  output logic       strobe,
  output logic [5:0] trim,
  output logic       cal_done
);

  typedef enum logic [2:0] {
    IDLE,
    START,
    SETTLE,
    TRIAL,
    INTEGRATE,
    FINISH,
    DONE
  } phase_t;

  localparam logic [2:0] SETTLE_LAST    = 3'd3;  // 4 cycles of input settling
  localparam logic [2:0] INTEGRATE_LAST = 3'd1;  // 2 cycles, strobe in the second
  localparam logic [5:0] TRIM_MIDSCALE  = 6'b100000;

  // The step into bit k's trial moves I_d by 2^k I_u, and the inputs settle with Rf and the
  // 2 pF column (about 120 ns). The larger steps get longer equalized trials, so that the
  // residue left at the strobe stays below a sixth of I_u.
  function automatic logic [2:0] trial_last(input logic [5:0] mask);
    case (mask)
      6'b010000: trial_last = 3'd6;
      6'b001000: trial_last = 3'd5;
      6'b000100: trial_last = 3'd4;
      6'b000010: trial_last = 3'd3;
      default:   trial_last = 3'd2;  // bit 5 follows the settle phase
    endcase
  endfunction

  // CAL_EN SYNCHRONIZER
  // The synchronizer and the edge history reset to 0, so cal_en held high
  // through reset is seen as a rising edge after release.
  logic [1:0] cal_en_sync;
  logic       cal_en_seen;
  logic       start;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      cal_en_sync <= 2'b00;
      cal_en_seen <= 1'b0;
    end else begin
      cal_en_sync <= {cal_en_sync[0], cal_en};
      cal_en_seen <= cal_en_sync[1];
    end

  assign start = cal_en_sync[1] & ~cal_en_seen;

  // NEXT STATE
  phase_t     phase, phase_next;
  logic [2:0] count, count_next;
  logic [5:0] bit_mask, bit_mask_next;
  logic [5:0] trim_next;

  always_comb begin
    phase_next    = phase;
    count_next    = count + 3'd1;
    bit_mask_next = bit_mask;
    trim_next     = trim;

    // A cal_en edge restarts the search from any phase
    if (start) begin
      phase_next    = START;
      count_next    = 3'd0;
      bit_mask_next = TRIM_MIDSCALE;
      trim_next     = TRIM_MIDSCALE;
    end else begin
      case (phase)
        START: begin
          phase_next = SETTLE;
          count_next = 3'd0;
        end
        SETTLE:
          if (count == SETTLE_LAST) begin
            phase_next = TRIAL;
            count_next = 3'd0;
          end
        TRIAL:
          if (count == trial_last(bit_mask)) begin
            phase_next = INTEGRATE;
            count_next = 3'd0;
          end
        INTEGRATE:
          if (count == INTEGRATE_LAST) begin
            // comp = 1 (oa_p above oa_n) clears the trial bit, and the next
            // lower bit is set for its own trial.
            trim_next     = (comp ? trim & ~bit_mask : trim) | (bit_mask >> 1);
            bit_mask_next = bit_mask >> 1;
            count_next    = 3'd0;
            if (bit_mask == 6'b000001)
              phase_next = FINISH;
            else
              phase_next = TRIAL;
          end
        FINISH:
          phase_next = DONE;
        default: begin  // IDLE, DONE
          phase_next = phase;
          count_next = 3'd0;
        end
      endcase
    end
  end

  // STATE AND OUTPUT REGISTERS
  // Every output is a flop decoded from the next state, which keeps the
  // analog switches free of glitches. The cal gates stay on during reset so
  // that the feedback resistors hold the inputs at vcm.
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      phase    <= IDLE;
      count    <= 3'd0;
      bit_mask <= TRIM_MIDSCALE;
      trim     <= TRIM_MIDSCALE;
      cal      <= 1'b1;
      equalize <= 1'b1;
      strobe   <= 1'b0;
      cal_done <= 1'b0;
    end else begin
      phase    <= phase_next;
      count    <= count_next;
      bit_mask <= bit_mask_next;
      trim     <= trim_next;
      cal      <= (phase_next == START) || (phase_next == SETTLE) ||
                  (phase_next == TRIAL) || (phase_next == INTEGRATE);
      equalize <= (phase_next == START) || (phase_next == SETTLE) ||
                  (phase_next == TRIAL);
      strobe   <= (phase_next == INTEGRATE) && (count_next == INTEGRATE_LAST);
      cal_done <= (phase_next == DONE);
    end

endmodule
