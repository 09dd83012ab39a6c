`timescale 1ns / 1ps

module ardtherm_ctrl (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        start,
    input  logic [2:0]  len,
    input  logic        bs,
    input  logic        phi1e,
    output logic        rst,
    output logic        chop,
    output logic        swap,
    output logic [5:0]  sela,
    output logic [5:0]  selb,
    output logic [15:0] count,
    output logic        done
);

    typedef enum logic [1:0] {IDLE, RESET, RUN} state_t;

    state_t      state;
    logic [1:0]  release_sync;
    logic        rst_n_sync;
    logic        start_last;
    logic        reset_second;
    logic [15:0] cycles;
    logic [15:0] ones;
    logic [15:0] length;
    logic        bs_sampled;
    logic        rst_reg;
    logic        chop_reg;
    logic [15:0] count_reg;
    logic        done_reg;
    logic        cycle_ran;
    logic [5:0]  unit;
    logic        swap_reg;
    logic        unit_legal;
    logic [5:0]  pointer;

    // conversion length: len 0 to 4 gives 256 << len, 5 and 6 are held at 4, 7 is the long count
    function automatic logic [15:0] clocks_for(input logic [2:0] code);
        case (code)
            3'd7:    return 16'd32768;
            3'd5,
            3'd6:    return 16'd4096;
            default: return 16'd256 << code;
        endcase
    endfunction

    // rst_n asserts at once but is released on the second rising clock edge, so a release close to an
    // edge cannot leave part of the state in reset and part running
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n)
            release_sync <= 2'b00;
        else
            release_sync <= {release_sync[0], 1'b1};

    assign rst_n_sync = release_sync[1];

    // bit of the cycle, taken where the packet switches use it, and whether the cycle took a packet
    always_ff @(negedge clk or negedge rst_n_sync)
        if (!rst_n_sync) begin
            bs_sampled <= 1'b0;
            cycle_ran  <= 1'b0;
        end else begin
            bs_sampled <= bs;
            cycle_ran  <= ~rst_reg;
        end

    // A start is taken on its rising edge, so a start held high gives one conversion and does not
    // restart when done rises. A start already high when reset is released counts as a rising edge.
    always_ff @(posedge clk or negedge rst_n_sync) begin
        if (!rst_n_sync) begin
            state        <= IDLE;
            start_last   <= 1'b0;
            rst_reg      <= 1'b1;
            chop_reg     <= 1'b0;
            reset_second <= 1'b0;
            cycles       <= '0;
            ones         <= '0;
            length       <= 16'd256;
            count_reg    <= '0;
            done_reg     <= 1'b0;
        end else begin
            start_last <= start;

            case (state)
                IDLE: begin
                    rst_reg <= 1'b1;
                    if (start && !start_last) begin
                        state        <= RESET;
                        reset_second <= 1'b0;
                        length       <= clocks_for(len);
                        chop_reg     <= 1'b0;
                        done_reg     <= 1'b0;
                    end
                end

                // integrators held reset for two clocks after the start
                RESET: begin
                    reset_second <= 1'b1;
                    if (reset_second) begin
                        state   <= RUN;
                        rst_reg <= 1'b0;
                        cycles  <= '0;
                        ones    <= '0;
                    end
                end

                RUN: begin
                    cycles <= cycles + 16'd1;
                    ones   <= ones + {15'd0, bs_sampled};
                    if (cycles + 16'd1 == length >> 1)
                        chop_reg <= ~chop_reg;
                    if (cycles + 16'd1 == length) begin
                        state     <= IDLE;
                        rst_reg   <= 1'b1;
                        count_reg <= ones + {15'd0, bs_sampled};
                        done_reg  <= 1'b1;
                    end
                end

                default: state <= IDLE;
            endcase
        end
    end

    // a pointer that is not one-hot goes back to unit 0 and keeps swap
    always_comb
        case (unit)
            6'b000001, 6'b000010, 6'b000100, 6'b001000, 6'b010000, 6'b100000: unit_legal = 1'b1;
            default: unit_legal = 1'b0;
        endcase

    // rotation register
    // A rising edge of phi1e acts on the cycle that ended at the clock edge just before it, whose packet
    // was taken in phase 2 on the bit in bs_sampled. bs itself is not read, because the latch is deciding
    // the next bit at this edge, while bs_sampled and cycle_ran change only on the falling edge.
    // While rst is high (idle and after a start) the pointer is held at unit 0 with swap low. That is also
    // what the register loads when rst_n is released, so the release needs no synchronizer here.
    always_ff @(posedge phi1e or negedge rst_n)
        if (!rst_n) begin
            unit     <= 6'b000001;
            swap_reg <= 1'b0;
        end else if (!cycle_ran) begin
            unit     <= 6'b000001;
            swap_reg <= 1'b0;
        end else if (!unit_legal) begin
            unit <= 6'b000001;
        end else if (!bs_sampled) begin
            unit     <= {unit[4:0], unit[5]};
            swap_reg <= swap_reg ^ unit[5];
        end

    // Outputs take their reset values from rst_n itself, because with rst_n low from power-up the
    // registers see no reset edge before the first clock.
    assign rst   = rst_reg | ~rst_n;
    assign chop  = chop_reg & rst_n;
    assign count = rst_n ? count_reg : 16'd0;
    assign done  = done_reg & rst_n;

    // the 1x unit goes to group A while swap is low
    assign pointer = rst_n ? unit : 6'b000001;
    assign swap    = swap_reg & rst_n;
    assign sela    = swap ? ~pointer : pointer;
    assign selb    = swap ? pointer : ~pointer;

endmodule
