// slot_seq: slot sequencer of the 5 V LCD source-driver output channel (25 MHz clock).
//
// One line: line_start (rising edge, sampled on clk) -> pd falls one clock later -> WAKE_CLKS clocks with
// every select open -> N_SLOTS slots of N clocks (N_FAST, or N_ECO when eco was high at line_start) ->
// pd high until the next line_start.
// Slot k, clock c = 0 .. N-1:  s_latch on c = 0 (one clock); boost on c < 0.4 N (BOOST_FAST or BOOST_ECO);
// sel[k] on c <= N-2; on c = N-1 every select is open (break before make: the column leaves one clock
// before the next slot's tap, boost and pd edges).
// A line_start during a line is ignored and sets the sticky overrun (cleared by rst_n only).
// Every output is a flop, loaded from the next state. Asynchronous active-low rst_n: pd = 1, sel = 0,
// boost = 0, s_latch = 0, eco_q = 0, overrun = 0.
module slot_seq #(
    parameter int N_SLOTS    = 12,  // columns per channel
    parameter int WAKE_CLKS  = 80,  // pd low, every select open, before slot 1 (3.2 us)
    parameter int N_FAST     = 30,  // clocks per slot, fast mode (1.2 us)
    parameter int N_ECO      = 60,  // clocks per slot, economy mode (2.4 us)
    parameter int BOOST_FAST = 12,  // boost clocks per slot, fast: 0.4 N_FAST
    parameter int BOOST_ECO  = 24   // boost clocks per slot, economy: 0.4 N_ECO
) (
    input  logic               clk,
    input  logic               rst_n,
    input  logic               line_start,
    input  logic               eco,
    output logic [N_SLOTS-1:0] sel,
    output logic               boost,
    output logic               pd,
    output logic               eco_q,
    output logic               s_latch,
    output logic               overrun
);

  localparam int CW = $clog2((WAKE_CLKS > N_ECO ? WAKE_CLKS : N_ECO) + 1);  // clock-in-phase counter
  localparam int SW = $clog2(N_SLOTS + 1);                                  // slot index

  typedef enum logic [1:0] {
    IDLE = 2'd0,  // power-down between lines: pd = 1, every select open; waits for line_start
    ARM  = 2'd1,  // the clock after line_start: eco sampled, pd still 1
    WAKE = 2'd2,  // pd = 0, every select open, WAKE_CLKS clocks for the bias and buffer to wake
    SLOT = 2'd3   // slot slot_q, clock cnt_q of N: s_latch, boost and sel[slot_q] as in the header
  } state_t;

  state_t          state_q, state_d;
  logic [CW-1:0]   cnt_q, cnt_d;    // clock within WAKE or within the current slot
  logic [SW-1:0]   slot_q, slot_d;  // current slot, 0 .. N_SLOTS-1
  logic            ls_q;            // line_start one clock ago, for the rising edge
  logic            start;           // a line_start edge this clock
  logic [CW-1:0]   n_slot;          // clocks per slot for this line
  logic [CW-1:0]   n_boost;         // boost clocks per slot for this line

  assign start   = line_start & ~ls_q;
  assign n_slot  = eco_q ? CW'(N_ECO) : CW'(N_FAST);
  assign n_boost = eco_q ? CW'(BOOST_ECO) : CW'(BOOST_FAST);

  // Next state.
  always_comb begin
    state_d = state_q;
    cnt_d   = cnt_q;
    slot_d  = slot_q;
    case (state_q)
      IDLE: if (start) state_d = ARM;
      ARM: begin
        state_d = WAKE;
        cnt_d   = '0;
      end
      WAKE: begin
        if (cnt_q == CW'(WAKE_CLKS - 1)) begin
          state_d = SLOT;
          cnt_d   = '0;
          slot_d  = '0;
        end else begin
          cnt_d = cnt_q + 1'b1;
        end
      end
      SLOT: begin
        if (cnt_q == n_slot - 1'b1) begin
          cnt_d = '0;
          if (slot_q == SW'(N_SLOTS - 1)) state_d = IDLE;
          else slot_d = slot_q + 1'b1;
        end else begin
          cnt_d = cnt_q + 1'b1;
        end
      end
      default: state_d = IDLE;
    endcase
  end

  // State and registered outputs, decoded from the next state.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state_q <= IDLE;
      cnt_q   <= '0;
      slot_q  <= '0;
      ls_q    <= 1'b0;
      eco_q   <= 1'b0;
      overrun <= 1'b0;
      pd      <= 1'b1;
      sel     <= '0;
      boost   <= 1'b0;
      s_latch <= 1'b0;
    end else begin
      state_q <= state_d;
      cnt_q   <= cnt_d;
      slot_q  <= slot_d;
      ls_q    <= line_start;
      if (state_q == IDLE && start) eco_q <= eco;
      if (state_q != IDLE && start) overrun <= 1'b1;
      pd      <= (state_d == IDLE) || (state_d == ARM);
      s_latch <= (state_d == SLOT) && (cnt_d == '0);
      boost   <= (state_d == SLOT) && (cnt_d < n_boost);
      for (int k = 0; k < N_SLOTS; k++)
        sel[k] <= (state_d == SLOT) && (slot_d == SW'(k)) && (cnt_d < n_slot - 1'b1);
    end
  end

endmodule
