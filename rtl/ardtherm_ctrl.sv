`timescale 1ns / 1ps

module ardtherm_ctrl (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        start,
    input  logic [2:0]  len,
    input  logic        bs,
    output logic        rst,
    output logic        chop,
    output logic [15:0] count,
    output logic        done
);

    typedef enum logic [1:0] {IDLE, RESET, RUN} state_t;

    state_t      state;
    logic        reset_second;
    logic [15:0] cycles;
    logic [15:0] ones;
    logic [15:0] length;
    logic        bs_sampled;

    // conversion length: len 0 to 4 gives 256 << len, 5 and 6 are held at 4, 7 is the long count
    function automatic logic [15:0] clocks_for(input logic [2:0] code);
        case (code)
            3'd7:    return 16'd32768;
            3'd5,
            3'd6:    return 16'd4096;
            default: return 16'd256 << code;
        endcase
    endfunction

    // bit of the cycle, taken where the packet switches use it
    always_ff @(negedge clk or negedge rst_n)
        if (!rst_n)
            bs_sampled <= 1'b0;
        else
            bs_sampled <= bs;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state        <= IDLE;
            rst          <= 1'b1;
            chop         <= 1'b0;
            reset_second <= 1'b0;
            cycles       <= '0;
            ones         <= '0;
            length       <= 16'd256;
            count        <= '0;
            done         <= 1'b0;
        end else begin
            case (state)
                IDLE: begin
                    rst <= 1'b1;
                    if (start) begin
                        state        <= RESET;
                        reset_second <= 1'b0;
                        length       <= clocks_for(len);
                        chop         <= 1'b0;
                        done         <= 1'b0;
                    end
                end

                // integrators held reset for two clocks after the start
                RESET: begin
                    reset_second <= 1'b1;
                    if (reset_second) begin
                        state  <= RUN;
                        rst    <= 1'b0;
                        cycles <= '0;
                        ones   <= '0;
                    end
                end

                RUN: begin
                    cycles <= cycles + 16'd1;
                    ones   <= ones + {15'd0, bs_sampled};
                    if (cycles + 16'd1 == length >> 1)
                        chop <= ~chop;
                    if (cycles + 16'd1 == length) begin
                        state <= IDLE;
                        rst   <= 1'b1;
                        count <= ones + {15'd0, bs_sampled};
                        done  <= 1'b1;
                    end
                end

                default: state <= IDLE;
            endcase
        end
    end

endmodule
