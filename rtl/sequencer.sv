// ============================================================================
// sequencer.sv  power-up trim search for the four branches
// ============================================================================

`timescale 1ns / 1ns

module sequencer (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        cmp,
  output logic [19:0] code,
  output logic [3:0]  sel,
  output logic        copy_en,
  output logic        sa_clk,
  output logic        done
);

  localparam int          WAIT_CYCLES = 2;
  localparam int          DONE_DELAY  = 2;
  localparam logic [4:0]  UNTRIMMED   = 5'b01111;
  localparam logic [4:0]  FIRST_TRIAL = 5'b10000;
  localparam logic [1:0]  LAST_BRANCH = 2'd3;

  typedef enum logic [1:0] {
    WAITING,
    SEARCHING,
    RELEASING,
    FINISHED
  } state_t;

  // --------------------------------------------------------------------------
  // Reset synchroniser
  // --------------------------------------------------------------------------
  logic rst_meta;
  logic rst_sync_n;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      rst_meta   <= 1'b0;
      rst_sync_n <= 1'b0;
    end else begin
      rst_meta   <= 1'b1;
      rst_sync_n <= rst_meta;
    end
  end

  // --------------------------------------------------------------------------
  // Search state
  // --------------------------------------------------------------------------
  state_t          state;
  logic [1:0]      wait_count;
  logic [1:0]      branch;
  logic [4:0]      trial;
  logic [3:0][4:0] trim;
  logic            sa_en;

  logic [4:0] current;
  logic [4:0] resolved;
  logic [1:0] next_branch;

  // cmp high means the branch is above the copy by more than half a step, so
  // the trial bit is cleared before the next lower bit is tried.
  assign current     = trim[branch];
  assign resolved    = (cmp ? (current & ~trial) : current) | (trial >> 1);
  assign next_branch = branch + 2'd1;

  // copy_en resets high so the reference copy settles while reset is held.
  always_ff @(posedge clk or negedge rst_sync_n) begin
    if (!rst_sync_n) begin
      state      <= WAITING;
      wait_count <= '0;
      branch     <= '0;
      trial      <= '0;
      trim       <= {4{UNTRIMMED}};
      sel        <= '0;
      copy_en    <= 1'b1;
      sa_en      <= 1'b0;
      done       <= 1'b0;
    end else begin
      case (state)
        // Branch 0 is put on the comparison node for the wait, because the
        // copy alone would draw its whole current through the node reset
        // from vref and leave the first decision a tenth of a volt low.
        WAITING: begin
          sa_en <= 1'b1;
          sel   <= 4'b0001;
          if (wait_count == 2'(WAIT_CYCLES)) begin
            state    <= SEARCHING;
            branch   <= '0;
            trial    <= FIRST_TRIAL;
            trim[0]  <= FIRST_TRIAL;
            sel      <= 4'b0001;
          end else begin
            wait_count <= wait_count + 2'd1;
          end
        end

        // The summing node of each branch stays put when its select moves,
        // so the next branch is decided from its first cycle.
        SEARCHING: begin
          trim[branch] <= resolved;
          trial        <= trial >> 1;
          if (trial[0]) begin
            if (branch == LAST_BRANCH) begin
              state      <= RELEASING;
              wait_count <= '0;
              sel        <= '0;
              copy_en    <= 1'b0;
              sa_en      <= 1'b0;
            end else begin
              branch            <= next_branch;
              trial             <= FIRST_TRIAL;
              trim[next_branch] <= FIRST_TRIAL;
              sel               <= 4'b0001 << next_branch;
            end
          end
        end

        // The outputs settle from the mode change before done rises.
        RELEASING: begin
          if (wait_count == 2'(DONE_DELAY - 1)) begin
            state <= FINISHED;
            done  <= 1'b1;
          end else begin
            wait_count <= wait_count + 2'd1;
          end
        end

        FINISHED: ;

      endcase
    end
  end

  assign code = trim;

  // --------------------------------------------------------------------------
  // Latch clock
  // --------------------------------------------------------------------------
  // sa_en only moves on a rising edge of clk, while ~clk is low, so the AND
  // cannot glitch. An asynchronous reset can cut the current pulse short, which
  // is harmless because that decision is discarded.
  assign sa_clk = ~clk & sa_en;

endmodule
