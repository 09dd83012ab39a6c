`timescale 1ns / 1ps

module ardtherm_ctrl_tb;

    localparam real PERIOD = 250.0;
    localparam real BS_DELAY = 20.0;
    localparam real PHI1E_DELAY = 9.0;
    localparam real PHI1E_HIGH = 110.0;
    localparam int REPORTED = 20;

    typedef enum int {ZEROS, ONES, ALTERNATE, THIRDS, RANDOM, EDGES} pattern_t;

    logic        clk = 1'b0;
    logic        rst_n = 1'b0;
    logic        start = 1'b0;
    logic [2:0]  len = 3'd0;
    logic        bs = 1'b1;
    logic        phi1e = 1'b0;
    logic        rst;
    logic        chop;
    logic        swap;
    logic [5:0]  sela;
    logic [5:0]  selb;
    logic [15:0] count;
    logic        done;

    ardtherm_ctrl dut (
        .clk(clk), .rst_n(rst_n), .start(start), .len(len), .bs(bs), .phi1e(phi1e),
        .rst(rst), .chop(chop), .swap(swap), .sela(sela), .selb(selb), .count(count), .done(done)
    );

    always #(PERIOD / 2) clk = ~clk;

    // phi1e rises after phi2's switches have opened, as the macro's clkgen gives it
    always @(posedge clk) begin
        #(PHI1E_DELAY) phi1e = 1'b1;
        #(PHI1E_HIGH) phi1e = 1'b0;
    end

    int failures = 0;
    int planned = 0;
    int model_conversions = 0;
    int dut_conversions = 0;

    function automatic int clocks_of(input logic [2:0] code);
        if (code == 3'd7)
            return 32768;
        return 256 * (1 << ((code > 3'd4) ? 4 : code));
    endfunction

    // reference model, counted in rising edges since the start was taken

    int          synchronized = 0;
    logic        model_start_last = 1'b0;
    logic        model_busy = 1'b0;
    int          model_elapsed = 0;
    int          model_length = 256;
    int          model_sum = 0;
    logic        model_bit = 1'b0;
    logic        model_rst = 1'b1;
    logic        model_chop = 1'b0;
    logic        model_done = 1'b0;
    logic [15:0] model_count = 16'd0;

    int          known_ones = 0;
    int          known_loaded = 0;
    logic        check_known = 1'b0;

    // rotation: the cycle that has just ended at a rising edge either ran in reset, which clears the
    // pointer at the next phi1e edge, or took a packet, and a dVBE packet (bit 0) steps the pointer there
    int          model_unit = 0;
    logic        model_swap = 1'b0;
    logic        model_clear_next = 1'b1;
    logic        model_step_next = 1'b0;
    int          known_zeros = 0;
    logic        check_rotation_known = 1'b0;
    logic        rotation_forced = 1'b0;

    always @(negedge clk)
        model_bit = bs;

    always @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            model_clear_next = 1'b1;
            model_step_next  = 1'b0;
            synchronized     = 0;
            model_start_last = 1'b0;
            model_busy       = 1'b0;
            model_elapsed    = 0;
            model_rst        = 1'b1;
            model_chop       = 1'b0;
            model_done       = 1'b0;
            model_count      = 16'd0;
        end else if (synchronized < 2) begin
            model_clear_next = 1'b1;
            model_step_next  = 1'b0;
            synchronized = synchronized + 1;
        end else begin
            model_clear_next = model_rst;
            model_step_next  = !model_rst && !model_bit;
            if (model_busy) begin
                model_elapsed = model_elapsed + 1;
                if (model_elapsed > 2)
                    model_sum = model_sum + model_bit;
                if (model_elapsed == 2)
                    model_rst = 1'b0;
                if (model_elapsed == 2 + model_length / 2)
                    model_chop = 1'b1;
                if (model_elapsed == 2 + model_length) begin
                    model_rst   = 1'b1;
                    model_done  = 1'b1;
                    model_count = model_sum[15:0];
                    model_busy  = 1'b0;
                    model_conversions = model_conversions + 1;
                    if (model_sum != known_ones) begin
                        failures = failures + 1;
                        $display("%t model counted %0d ones, the stream holds %0d", $time, model_sum, known_ones);
                    end
                    known_loaded = known_ones;
                    check_known = 1'b1;
                    known_zeros = model_length - known_ones;
                    check_rotation_known = !rotation_forced;
                end
            end else if (start && !model_start_last) begin
                model_busy    = 1'b1;
                model_elapsed = 0;
                model_length  = clocks_of(len);
                model_sum     = 0;
                model_chop    = 1'b0;
                model_done    = 1'b0;
            end
            model_start_last = start;
        end
    end

    always @(posedge phi1e or negedge rst_n) begin
        if (!rst_n) begin
            model_unit       = 0;
            model_swap       = 1'b0;
            model_clear_next = 1'b1;
            model_step_next  = 1'b0;
        end else if (model_clear_next) begin
            model_unit      = 0;
            model_swap      = 1'b0;
            rotation_forced = 1'b0;
        end else if (model_step_next) begin
            if (model_unit == 5) begin
                model_unit = 0;
                model_swap = ~model_swap;
            end else begin
                model_unit = model_unit + 1;
            end
        end
    end

    function automatic logic [5:0] group_a(input int unit_index, input logic swapped);
        logic [5:0] unit_bit;
        unit_bit = 6'b000001 << unit_index;
        return swapped ? ~unit_bit : unit_bit;
    endfunction

    // comparison against the model

    task automatic compare(input string where);
        if (rst !== model_rst || chop !== model_chop || count !== model_count || done !== model_done) begin
            if (rst !== model_rst) failures = failures + 1;
            if (chop !== model_chop) failures = failures + 1;
            if (count !== model_count) failures = failures + 1;
            if (done !== model_done) failures = failures + 1;
            if (failures <= REPORTED)
                $display("%t %s: rst %b chop %b count %0d done %b, model %b %b %0d %b", $time, where,
                         rst, chop, count, done, model_rst, model_chop, model_count, model_done);
        end
        if (!rotation_forced)
            compare_rotation(where, model_unit, model_swap);
    endtask

    task automatic compare_rotation(input string where, input int unit_index, input logic swapped);
        logic [5:0] expected;
        expected = group_a(unit_index, swapped);
        if (swap !== swapped || sela !== expected || selb !== ~expected) begin
            failures = failures + 1;
            if (failures <= REPORTED)
                $display("%t %s: swap %b sela %b selb %b, expected unit %0d swap %b", $time, where, swap,
                         sela, selb, unit_index, swapped);
        end
    endtask

    function automatic logic one_hot(input logic [5:0] value);
        return $countones(value) == 1;
    endfunction

    // at every phi1e edge; after the last packet of a conversion the pointer has taken one step for
    // each zero of the stream
    always @(posedge phi1e) begin
        #2;
        if (rotation_forced) begin
            if (!(one_hot(sela) && selb === ~sela) && !(one_hot(selb) && sela === ~selb)) begin
                failures = failures + 1;
                $display("%t a pointer forced out of one-hot is still sela %b selb %b one phi1e clock later",
                         $time, sela, selb);
            end
        end else begin
            compare_rotation("phi1e edge", model_unit, model_swap);
        end
        if (check_rotation_known) begin
            check_rotation_known = 1'b0;
            compare_rotation("after the last packet", known_zeros % 6, (known_zeros / 6) % 2);
        end
    end

    always @(negedge clk) begin
        compare("clock low");
        if (check_known) begin
            check_known = 1'b0;
            if (count !== known_loaded[15:0]) begin
                failures = failures + 1;
                $display("%t count %0d, the stream held %0d ones", $time, count, known_loaded);
            end
        end
    end

    initial
        #1 compare("before the first clock");

    always @(rst_n)
        #1 compare("after rst_n");

    always @(posedge done)
        dut_conversions = dut_conversions + 1;

    // bitstream of the conversion, indexed by counted clock; every clock outside it carries a one

    logic stream [0:32767];
    int   order [0:32767];
    logic [31:0] seed_state;

    function automatic logic [31:0] next_random(input logic [31:0] x);
        x = x ^ (x << 13);
        x = x ^ (x >> 17);
        x = x ^ (x << 5);
        return x;
    endfunction

    task automatic prepare(input pattern_t kind, input int length, input int seed);
        int ones;
        int swap_with;
        int held;
        seed_state = 32'h9e3779b9 ^ seed;
        for (int i = 0; i < length; i++)
            stream[i] = 1'b0;
        case (kind)
            ZEROS:
                known_ones = 0;
            ONES: begin
                for (int i = 0; i < length; i++)
                    stream[i] = 1'b1;
                known_ones = length;
            end
            ALTERNATE: begin
                for (int i = 1; i < length; i += 2)
                    stream[i] = 1'b1;
                known_ones = length / 2;
            end
            THIRDS: begin
                for (int i = 0; i < length; i += 3)
                    stream[i] = 1'b1;
                known_ones = (length + 2) / 3;
            end
            RANDOM: begin
                seed_state = next_random(seed_state);
                ones = seed_state % (length + 1);
                for (int i = 0; i < length; i++)
                    order[i] = i;
                for (int i = length - 1; i > 0; i--) begin
                    seed_state = next_random(seed_state);
                    swap_with = seed_state % (i + 1);
                    held = order[i];
                    order[i] = order[swap_with];
                    order[swap_with] = held;
                end
                for (int i = 0; i < ones; i++)
                    stream[order[i]] = 1'b1;
                known_ones = ones;
            end
            EDGES: begin
                stream[0] = 1'b1;
                stream[length / 2 - 1] = 1'b1;
                stream[length / 2] = 1'b1;
                stream[length - 1] = 1'b1;
                known_ones = 4;
            end
        endcase
    endtask

    // bs is unknown while the latch decides and settles 20 ns after the rising edge
    always @(posedge clk) begin
        bs = 1'bx;
        #(BS_DELAY);
        if (model_busy && model_elapsed >= 2)
            bs = stream[model_elapsed - 2];
        else
            bs = 1'b1;
    end

    // stimulus steps, each entered and left 1 ns after a rising edge

    task automatic next_edge;
        @(posedge clk);
        #1;
    endtask

    task automatic idle(input int clocks);
        repeat (clocks) next_edge();
    endtask

    task automatic wait_done;
        do next_edge(); while (model_busy);
    endtask

    task automatic wait_elapsed(input int edges);
        while (!(model_busy && model_elapsed == edges)) next_edge();
    endtask

    task automatic take_start(input logic [2:0] code);
        #(BS_DELAY - 1);
        start = 1'b1;
        len = code;
        next_edge();
        #(BS_DELAY - 1);
        start = 1'b0;
        len = ~code;
    endtask

    task automatic convert(input pattern_t kind, input logic [2:0] code, input int seed);
        prepare(kind, clocks_of(code), seed);
        take_start(code);
        planned = planned + 1;
        wait_done();
    endtask

    // one-clock start pulse sampled at the given edge of a running conversion
    task automatic start_at(input int edges);
        wait_elapsed(edges - 1);
        #(BS_DELAY - 1);
        start = 1'b1;
        next_edge();
        #(BS_DELAY - 1);
        start = 1'b0;
    endtask

    // the pointer forced out of one-hot between two phi1e edges of a running conversion
    logic [5:0] forced_value;

    task automatic force_pointer(input int edges, input logic [5:0] value);
        wait_elapsed(edges);
        #60;
        forced_value = value;
        force dut.unit = forced_value;
        #1;
        release dut.unit;
        rotation_forced = 1'b1;
        #1;
        if (sela !== (swap ? ~value : value)) begin
            failures = failures + 1;
            $display("%t the forced pointer %b did not reach sela (%b)", $time, value, sela);
        end
    endtask

    task automatic reset_pulse(input real after_edge, input real width);
        #(after_edge - 1);
        rst_n = 1'b0;
        #(width);
        rst_n = 1'b1;
        next_edge();
    endtask

    initial begin
        #(3 * PERIOD + 60);
        rst_n = 1'b1;
        idle(4);

        // every length and pattern, alternately back to back and with idle clocks between
        for (int code = 0; code < 8; code++)
            for (int kind = ZEROS; kind <= EDGES; kind++) begin
                convert(pattern_t'(kind), code[2:0], 17 * code + kind);
                if (kind % 2 == 1)
                    idle(2);
            end

        // starts during a conversion: in reset, at the first counted edge, at the chop edge, at the
        // last counted edge and at the edge that loads the count
        prepare(RANDOM, 256, 101);
        take_start(3'd0);
        planned = planned + 1;
        start_at(2);
        start_at(4);
        start_at(2 + 128);
        start_at(2 + 255);
        start_at(2 + 256);
        idle(3);

        // a start held from before the end of a conversion to after it
        prepare(ALTERNATE, 512, 102);
        take_start(3'd1);
        planned = planned + 1;
        wait_elapsed(500);
        #(BS_DELAY - 1);
        start = 1'b1;
        idle(40);
        #(BS_DELAY - 1);
        start = 1'b0;
        idle(3);
        convert(EDGES, 3'd0, 103);

        // a start held high over two conversion lengths gives one conversion
        prepare(RANDOM, 512, 104);
        #(BS_DELAY - 1);
        start = 1'b1;
        len = 3'd1;
        planned = planned + 1;
        idle(2 * 514 + 40);
        #(BS_DELAY - 1);
        start = 1'b0;
        idle(2);
        convert(RANDOM, 3'd1, 105);

        // rst_n in IDLE with a count held
        idle(3);
        reset_pulse(60, 2 * PERIOD + 50);
        idle(3);
        convert(ONES, 3'd0, 106);

        // rst_n in RESET
        prepare(ONES, 256, 107);
        take_start(3'd0);
        reset_pulse(90, 3 * PERIOD);
        idle(2);
        convert(RANDOM, 3'd0, 108);

        // rst_n in RUN after the chop edge, with start held high through the release
        prepare(ONES, 1024, 109);
        take_start(3'd2);
        wait_elapsed(2 + 600);
        #59;
        rst_n = 1'b0;
        #100;
        start = 1'b1;
        len = 3'd0;
        prepare(RANDOM, 256, 110);
        planned = planned + 1;
        #(2 * PERIOD);
        rst_n = 1'b1;
        idle(6);
        #(BS_DELAY - 1);
        start = 1'b0;
        wait_done();

        // a pulse on rst_n shorter than half a clock, in RUN before the chop edge
        prepare(ALTERNATE, 256, 111);
        take_start(3'd0);
        wait_elapsed(2 + 50);
        #30;
        rst_n = 1'b0;
        #30;
        rst_n = 1'b1;
        idle(4);
        convert(EDGES, 3'd7, 112);
        convert(ALTERNATE, 3'd3, 113);
        idle(4);

        // pointers that are not one-hot, then a conversion checked in full
        prepare(ZEROS, 256, 114);
        take_start(3'd0);
        planned = planned + 1;
        force_pointer(2 + 40, 6'b010010);
        force_pointer(2 + 100, 6'b000000);
        force_pointer(2 + 170, 6'b111111);
        wait_done();
        idle(2);
        convert(THIRDS, 3'd1, 115);
        idle(4);

        if (model_conversions != planned || dut_conversions != planned) begin
            failures = failures + 1;
            $display("%0d conversions planned, the model made %0d and the controller %0d", planned,
                     model_conversions, dut_conversions);
        end
        $display("conversions = %0d", planned);
        $display("failures = %0d", failures);
        $finish;
    end

    // watchdog
    initial begin
        #(400000 * PERIOD);
        $display("the bench did not finish within 400000 clocks");
        $fatal(1);
    end

endmodule
