`timescale 1ns / 1ps

module ardtherm_ctrl_reset_tb;

    localparam real PERIOD = 250.0;

    // rst_n low from time zero carries no falling edge, and neither clock has an edge before the first read
    logic        clk = 1'b0;
    logic        phi1e = 1'b0;
    logic        clock_running = 1'b0;
    logic        rst_n = 1'b0;
    logic        start = 1'b0;
    logic [2:0]  len = 3'd0;
    logic        bs = 1'b0;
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

    always #(PERIOD / 2)
        if (clock_running)
            clk = ~clk;

    always @(posedge clk) begin
        #9 phi1e = 1'b1;
        #110 phi1e = 1'b0;
    end

    int          seed = 7;
    logic [31:0] noise;
    int          unknowns = 0;
    int          samples = 0;

    always #(PERIOD / 4) begin
        noise = $random(seed);
        bs = noise[0];
    end

    task automatic sample;
        samples = samples + 1;
        if ((^rst) === 1'bx) unknowns = unknowns + 1;
        if ((^chop) === 1'bx) unknowns = unknowns + 1;
        if ((^count) === 1'bx) unknowns = unknowns + 1;
        if ((^done) === 1'bx) unknowns = unknowns + 1;
        if ((^swap) === 1'bx) unknowns = unknowns + 1;
        if ((^sela) === 1'bx) unknowns = unknowns + 1;
        if ((^selb) === 1'bx) unknowns = unknowns + 1;
    endtask

    // every 5 ns, and at every output change
    always #5 sample();

    always @(rst or chop or swap or sela or selb or count or done)
        #0 sample();

    task automatic clocks(input int number);
        repeat (number) @(posedge clk);
    endtask

    // rst_n low at a given time after the next rising edge, read before the next edge, then released
    task automatic reset_in_state(input real after_edge);
        @(posedge clk);
        #(after_edge);
        rst_n = 1'b0;
        #1 sample();
        #(PERIOD / 4);
        rst_n = 1'b1;
        clocks(4);
    endtask

    initial begin
        // no clock yet
        #1 sample();
        #(4 * PERIOD);

        // clock with rst_n still low, then the release
        clock_running = 1'b1;
        clocks(3);
        #60;
        rst_n = 1'b1;
        clocks(4);

        // IDLE
        reset_in_state(40);

        // RESET, one clock after the start is taken
        @(posedge clk);
        #20 start = 1'b1;
        @(posedge clk);
        #20 start = 1'b0;
        reset_in_state(70);

        // RUN, before and after the chop edge
        @(posedge clk);
        #20 start = 1'b1;
        @(posedge clk);
        #20 start = 1'b0;
        clocks(100);
        reset_in_state(110);

        @(posedge clk);
        #20 start = 1'b1;
        @(posedge clk);
        #20 start = 1'b0;
        clocks(200);
        reset_in_state(180);

        // IDLE with done set and a count held
        @(posedge clk);
        #20 start = 1'b1;
        @(posedge clk);
        #20 start = 1'b0;
        clocks(270);
        reset_in_state(200);

        // clock stopped while rst_n is low, released with no clock
        @(posedge clk);
        #30 rst_n = 1'b0;
        clock_running = 1'b0;
        #(3 * PERIOD);
        rst_n = 1'b1;
        #(3 * PERIOD);
        clock_running = 1'b1;
        clocks(10);

        $display("samples = %0d", samples);
        $display("reset_unknowns = %0d", unknowns);
        $finish;
    end

endmodule
