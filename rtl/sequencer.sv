// adapulse wake-up sequencer

`timescale 1ns/1ps

module sequencer #(
    parameter int START_CYCLES  = 15,
    parameter int ALIGN_CYCLES  = 20,
    parameter int BOOST_CYCLES  = 50,
    parameter int SETTLE_CYCLES = 140
) (
    input  logic clk,
    input  logic rst_n,
    input  logic pd,
    output logic en,
    output logic hold,
    output logic fast,
    output logic boost,
    output logic ready
);

    typedef enum logic [2:0] {
        SLEEP  = 3'd0,
        START  = 3'd1,
        ALIGN  = 3'd2,
        BOOST  = 3'd3,
        SETTLE = 3'd4,
        READY  = 3'd5
    } state_type;

    localparam int COUNT_WIDTH = $clog2(START_CYCLES + ALIGN_CYCLES + BOOST_CYCLES + SETTLE_CYCLES);

    logic                   pd_meta, pd_sync;
    state_type              state, state_next;
    logic [COUNT_WIDTH-1:0] count;
    logic                   count_done;

    // Synchronise pd, sleeping out of reset
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            pd_meta <= 1'b1;
            pd_sync <= 1'b1;
        end else begin
            pd_meta <= pd;
            pd_sync <= pd_meta;
        end
    end

    // Pick the next state
    always_comb begin
        case (state)
            START:   count_done = (count == COUNT_WIDTH'(START_CYCLES - 1));
            ALIGN:   count_done = (count == COUNT_WIDTH'(ALIGN_CYCLES - 1));
            BOOST:   count_done = (count == COUNT_WIDTH'(BOOST_CYCLES - 1));
            SETTLE:  count_done = (count == COUNT_WIDTH'(SETTLE_CYCLES - 1));
            default: count_done = 1'b0;
        endcase

        state_next = state;
        if (pd_sync) begin
            state_next = SLEEP;
        end else begin
            case (state)
                SLEEP:   state_next = START;
                START:   if (count_done) state_next = ALIGN;
                ALIGN:   if (count_done) state_next = BOOST;
                BOOST:   if (count_done) state_next = SETTLE;
                SETTLE:  if (count_done) state_next = READY;
                READY:   state_next = READY;
                default: state_next = SLEEP;
            endcase
        end
    end

    // Advance state and dwell count
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state <= SLEEP;
            count <= '0;
        end else begin
            state <= state_next;
            if (state_next != state || state == SLEEP || state == READY) count <= '0;
            else                                                         count <= count + 1'b1;
        end
    end

    // Register the outputs from the next state so they switch with the state, glitch-free
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            en    <= 1'b0;
            hold  <= 1'b1;
            fast  <= 1'b0;
            boost <= 1'b0;
            ready <= 1'b0;
        end else begin
            en    <= (state_next != SLEEP);
            hold  <= (state_next == SLEEP) || (state_next == START) || (state_next == ALIGN);
            fast  <= (state_next == START);
            boost <= (state_next == BOOST);
            ready <= (state_next == READY);
        end
    end

endmodule
