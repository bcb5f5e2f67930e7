`timescale 1ns/1ps

module rakiq_counter (
  input  logic        clk,
  input  logic        test_en,
  input  logic        comp,
  output logic [11:0] count,
  output logic        range,
  output logic        done,
  output logic        overflow,
  output logic        timeout
);

  localparam int WAIT_PERIODS = 64;
  localparam int COUNT_PERIODS = 8;
  localparam int TIMER_BITS = 17;

  // one-hot, so that a state register that powers up in an unused code returns to start
  localparam logic [3:0] START = 4'b0001;
  localparam logic [3:0] WAIT = 4'b0010;
  localparam logic [3:0] COUNT = 4'b0100;
  localparam logic [3:0] HOLD = 4'b1000;

  // clock gate
  logic gate_enable;
  logic gated_clock;

  always_latch
    if (!clk)
      gate_enable <= test_en;

  assign gated_clock = clk & gate_enable;

  // clear from raw test_en, released on the gated clock
  // the gated clock stops while test_en is low, so a clear that waited for it would never act
  logic [1:0] release_sync;
  logic clear_n;

  always_ff @(posedge gated_clock or negedge test_en)
    if (!test_en)
      release_sync <= 2'b00;
    else
      release_sync <= {release_sync[0], 1'b1};

  assign clear_n = release_sync[1];

  // comparator synchroniser
  // cleared high, so that a comparator already high at the release is not taken for an edge
  logic [2:0] comp_sync;
  logic comp_rise;

  always_ff @(posedge gated_clock or negedge clear_n)
    if (!clear_n)
      comp_sync <= 3'b111;
    else
      comp_sync <= {comp_sync[1:0], comp};

  assign comp_rise = comp_sync[1] & ~comp_sync[2];

  // counters
  (* fsm_encoding = "none" *) logic [3:0] state;
  logic [6:0] edges;
  logic [11:0] cycles;
  logic [1:0] divider;
  logic [TIMER_BITS-1:0] timer;

  logic count_enable;
  logic cycles_carry;
  logic [11:0] cycles_next;
  logic timer_carry;
  logic [TIMER_BITS-1:0] timer_next;

  // the range pass counts every fourth cycle of the 10 MHz clock
  assign count_enable = !range || divider == 2'd3;
  assign {cycles_carry, cycles_next} = {1'b0, cycles} + 13'(count_enable);
  assign {timer_carry, timer_next} = {1'b0, timer} + 1'b1;

  // controller
  always_ff @(posedge gated_clock or negedge clear_n)
    if (!clear_n) begin
      state <= START;
      edges <= '0;
      cycles <= '0;
      divider <= '0;
      timer <= '0;
      count <= '0;
      range <= 1'b0;
      done <= 1'b0;
      overflow <= 1'b0;
      timeout <= 1'b0;
    end else begin
      case (state)
        START: begin
          // clear again, because a power-up with test_en high brings no asynchronous clear
          edges <= '0;
          cycles <= '0;
          divider <= '0;
          timer <= '0;
          count <= '0;
          range <= 1'b0;
          done <= 1'b0;
          overflow <= 1'b0;
          timeout <= 1'b0;
          state <= WAIT;
        end

        WAIT: begin
          timer <= timer_next;
          if (timer_carry) begin
            timeout <= 1'b1;
            done <= 1'b1;
            state <= HOLD;
          end else if (comp_rise) begin
            if (edges == 7'(WAIT_PERIODS)) begin
              edges <= '0;
              cycles <= '0;
              divider <= '0;
              state <= COUNT;
            end else begin
              edges <= edges + 1'b1;
            end
          end
        end

        COUNT: begin
          timer <= timer_next;
          divider <= divider + 1'b1;
          cycles <= cycles_next;
          if (comp_rise)
            edges <= edges + 1'b1;

          if (cycles_carry && range) begin
            count <= '1;
            overflow <= 1'b1;
            done <= 1'b1;
            state <= HOLD;
          end else if (cycles_carry) begin
            // repeat from the next edge with the divided clock
            range <= 1'b1;
            edges <= 7'(WAIT_PERIODS);
            state <= WAIT;
          end else if (comp_rise && edges == 7'(COUNT_PERIODS - 1)) begin
            count <= cycles_next;
            done <= 1'b1;
            state <= HOLD;
          end else if (timer_carry) begin
            timeout <= 1'b1;
            done <= 1'b1;
            state <= HOLD;
          end
        end

        HOLD: ;

        default:
          state <= START;
      endcase
    end

endmodule
