// Finder run on given counts
//
// Feeds the counts of +count0 to +count3 (range mids) and, when given,
// +count4 (the picked range at coarse 63) to timbre_finder through its
// protocol at the sequence's spacing, and prints what the finder returns.
`timescale 1ps/1ps

module finder_run;

    localparam integer PERIOD = 4000;

    // A settle gap and a 256-cycle gate between counts, as the sequence has
    localparam integer GAP = 260;
    localparam integer LIMIT = 2000;

    logic        clk = 1'b0;
    logic        reset_n = 1'b0;
    logic        n16 = 1'b1;
    logic        start = 1'b0;
    logic        count_valid = 1'b0;
    logic [11:0] count = 12'd0;
    logic        pick_done;
    logic [1:0]  range_code;
    logic        solve_done;
    logic [5:0]  coarse;
    logic [4:0]  fine;
    logic        error;
    logic        busy;

    timbre_finder finder (
        .clk         (clk),
        .reset_n     (reset_n),
        .n16         (n16),
        .start       (start),
        .count_valid (count_valid),
        .count       (count),
        .pick_done   (pick_done),
        .range       (range_code),
        .solve_done  (solve_done),
        .coarse      (coarse),
        .fine        (fine),
        .error       (error),
        .busy        (busy)
    );

    always #(PERIOD / 2) clk = ~clk;

    integer counts [0:4];
    integer given;
    integer index;
    integer waited;
    integer select;
    integer value;
    logic   picked;
    logic   solved;
    logic [1:0] picked_range;
    logic   picked_error;
    logic [5:0] solved_coarse;
    logic [4:0] solved_fine;
    logic   solved_error;

    // Give one count on the next edge, once the divider is free
    task automatic give(input integer value);
        waited = 0;
        while (busy !== 1'b0 && waited < LIMIT) begin
            @(negedge clk);
            waited = waited + 1;
        end
        if (busy !== 1'b0) begin
            $display("finder_run: the finder stayed busy for %0d cycles", LIMIT);
            $finish;
        end
        count = value[11:0];
        count_valid = 1'b1;
        @(negedge clk);
        count_valid = 1'b0;
        count = 12'd0;
    endtask

    // Catch each result with its pulse
    always @(posedge clk) begin
        if (pick_done === 1'b1 && picked !== 1'b1) begin
            picked <= 1'b1;
            picked_range <= range_code;
            picked_error <= error;
        end
        if (solve_done === 1'b1 && solved !== 1'b1) begin
            solved <= 1'b1;
            solved_coarse <= coarse;
            solved_fine <= fine;
            solved_error <= error;
        end
    end

    // Wait for a pulse, failing after LIMIT cycles
    task automatic await(input integer which);
        waited = 0;
        while ((which == 0 ? picked : solved) !== 1'b1 && waited < LIMIT) begin
            @(negedge clk);
            waited = waited + 1;
        end
        if ((which == 0 ? picked : solved) !== 1'b1) begin
            $display("finder_run: no %s within %0d cycles", which == 0 ? "pick_done" : "solve_done", LIMIT);
            $finish;
        end
    endtask

    initial begin
        picked = 1'b0;
        solved = 1'b0;

        // Read the counts
        if (!$value$plusargs("n16=%d", select)) begin
            $display("finder_run: no +n16");
            $finish;
        end
        n16 = select != 0;
        given = 0;
        for (index = 0; index < 5; index = index + 1) counts[index] = -1;
        if ($value$plusargs("count0=%d", value)) begin counts[0] = value; given = given + 1; end
        if ($value$plusargs("count1=%d", value)) begin counts[1] = value; given = given + 1; end
        if ($value$plusargs("count2=%d", value)) begin counts[2] = value; given = given + 1; end
        if ($value$plusargs("count3=%d", value)) begin counts[3] = value; given = given + 1; end
        if ($value$plusargs("count4=%d", value)) begin counts[4] = value; given = given + 1; end
        for (index = 0; index < given; index = index + 1) begin
            if (counts[index] < 0 || counts[index] > 4095) begin
                $display("finder_run: count%0d missing or outside 12 bits", index);
                $finish;
            end
        end
        if (given < 4) begin
            $display("finder_run: %0d counts given, four range mids needed", given);
            $finish;
        end

        // Reset, then start
        repeat (2) @(negedge clk);
        reset_n = 1'b1;
        @(negedge clk);
        start = 1'b1;
        @(negedge clk);
        start = 1'b0;

        // Measure the four range mids
        for (index = 0; index < 4; index = index + 1) begin
            repeat (GAP) @(negedge clk);
            give(counts[index]);
        end
        await(0);
        $display("range = %0d", picked_range);
        $display("pick_error = %0d", picked_error);
        if (picked_error === 1'b1) begin
            await(1);
            $display("error = %0d", solved_error);
            $finish;
        end
        if (given < 5) begin
            $finish;
        end

        // Measure the picked range at coarse 63
        repeat (GAP) @(negedge clk);
        give(counts[4]);
        await(1);
        $display("coarse = %0d", solved_coarse);
        $display("fine = %0d", solved_fine);
        $display("error = %0d", solved_error);
        $finish;
    end

endmodule
