`timescale 1ns / 1ps

module loud_logic_tb;

    localparam int  HOLD_CLOCKS = 4;
    localparam int  SYNC_STAGES = 2;
    localparam int  TOP = 255;
    localparam real PERIOD = 100.0;
    localparam real INPUT_DELAY = 20.0;
    localparam int  RANDOM_CYCLES = 40000;
    localparam int  SHOWN_FAILURES = 20;

    logic         clk = 1'b0;
    logic         rst_n = 1'b1;
    logic         run = 1'b0;
    logic [254:0] unit_on;
    logic [7:0]   code;

    loud_logic #(.HOLD_CLOCKS(HOLD_CLOCKS)) dut (
        .clk(clk), .rst_n(rst_n), .run(run), .unit_on(unit_on), .code(code)
    );

    initial forever begin
        #(PERIOD / 2) clk = 1'b1;
        #(PERIOD / 2) clk = 1'b0;
    end

    function automatic logic [7:0] to_gray(int level);
        logic [7:0] binary = 8'(level);
        return binary ^ (binary >> 1);
    endfunction

    function automatic int from_gray(logic [7:0] gray);
        logic [7:0] binary;
        binary[7] = gray[7];
        for (int i = 6; i >= 0; i--)
            binary[i] = binary[i + 1] ^ gray[i];
        return int'(binary);
    endfunction

    function automatic logic [254:0] thermometer(int level);
        return {255{1'b1}} >> (255 - level);
    endfunction

    // reference model: the level that the outputs must show after each edge
    logic [SYNC_STAGES-1:0] model_sync;
    int model_level = 0;
    int model_quiet = 0;     // clocks of code 0 since the hold began

    always @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            model_sync  = '0;
            model_level = 0;
            model_quiet = 0;
        end else if (!model_sync[SYNC_STAGES-1]) begin
            model_sync  = {model_sync[SYNC_STAGES-2:0], 1'b1};
            model_quiet = model_sync[SYNC_STAGES-1] ? 1 : 0;
        end else if (model_level > 0) begin
            if (!run) begin
                model_level = 0;
                model_quiet = 1;
            end else if (model_level < TOP) begin
                model_level++;
            end
        end else if (run && model_quiet >= HOLD_CLOCKS) begin
            model_level = 1;
        end else if (model_quiet < HOLD_CLOCKS) begin
            model_quiet++;
        end

    // what happened since the last check
    int  released_edges = 0;    // edges since rst_n rose
    bit  reset_seen = 1'b0;
    bit  run_at_edge = 1'b0;

    always @(posedge clk) begin
        run_at_edge = run;
        if (rst_n && released_edges < SYNC_STAGES)
            released_edges++;
    end

    always @(negedge rst_n) begin
        released_edges = 0;
        reset_seen = 1'b1;
    end

    // checks
    int  checks = 0;
    int  failures = 0;
    bit  checking = 1'b0;
    int  previous_level = 0;
    logic [7:0] previous_code = 8'd0;
    int  zero_clocks = 0;       // clocks of code 0 since the hold could begin
    int  cycles = 0;

    task automatic expect_that(bit condition, string what);
        checks++;
        if (!condition) begin
            failures++;
            if (failures <= SHOWN_FAILURES)
                $display("FAIL at %0.0f ns, model level %0d, code %b: %s", $realtime, model_level, code, what);
        end
    endtask

    task automatic check_outputs;
        int         level;
        logic [7:0] changed;

        // Icarus misreads $isunknown of the 263-bit concatenation, so each port is tested alone
        expect_that(!$isunknown(unit_on) && !$isunknown(code), "unit_on or code holds X or Z");
        if ($isunknown(unit_on) || $isunknown(code))
            return;
        level = from_gray(code);

        expect_that(code == to_gray(model_level), $sformatf("code decodes to %0d", level));
        expect_that(unit_on == thermometer(model_level), "unit_on is not the thermometer of the model's count");
        expect_that($countones(unit_on) == level, $sformatf("%0d units on", $countones(unit_on)));

        // Icarus miscounts the ones of an expression, so the change is stored first
        changed = code ^ previous_code;
        if (level == previous_level + 1)
            expect_that($countones(changed) == 1, $sformatf("step from %b changes %0d bits", previous_code, $countones(changed)));
        if (previous_level == TOP && run_at_edge && !reset_seen)
            expect_that(level == TOP, "count left 255 with run high");

        // a new ramp only after the full hold of code 0
        if (reset_seen)
            zero_clocks = 0;
        if (level == 0) begin
            if (released_edges >= SYNC_STAGES)
                zero_clocks++;
        end else begin
            if (previous_level == 0)
                expect_that(zero_clocks >= HOLD_CLOCKS, $sformatf("ramp restarted after %0d clocks of code 0", zero_clocks));
            zero_clocks = 0;
        end

        previous_level = level;
        previous_code = code;
        reset_seen = 1'b0;
    endtask

    always @(negedge clk) begin
        cycles++;
        if (checking)
            check_outputs();
    end

    // the clear is asynchronous; the wait leaves room for gate delays
    always @(negedge rst_n)
        if (checking) begin
            #(INPUT_DELAY / 2);
            expect_that(code == 8'd0 && unit_on == '0, "outputs not cleared while rst_n is low");
        end

    // stimulus: inputs move INPUT_DELAY after an edge
    task automatic clocks(int count);
        repeat (count) @(posedge clk);
        #(INPUT_DELAY);
    endtask

    task automatic reset_for(int count);
        rst_n = 1'b0;
        if (count == 0) begin
            // released before the next edge
            #(PERIOD / 2);
            rst_n = 1'b1;
            clocks(1);
        end else begin
            clocks(count);
            rst_n = 1'b1;
        end
    endtask

    task automatic run_for(bit level, int count);
        run = level;
        clocks(count);
    endtask

    int seed = 7;
    int stops [9] = '{15, 16, 100, 127, 128, 129, 253, 254, 255};

    function automatic int uniform(int low, int high);
        return low + ($unsigned($random(seed)) % (high - low + 1));
    endfunction

    initial begin
        int run_left;

        #1 rst_n = 1'b0;
        checking = 1'b1;
        clocks(3);
        rst_n = 1'b1;

        // idle, then a full ramp that stops at 255
        run_for(0, 10);
        run_for(1, 300);

        // run raised during the hold
        for (int low = 1; low <= HOLD_CLOCKS + 2; low++) begin
            run_for(0, low);
            run_for(1, 270);
        end

        // run falling mid-ramp, at the first steps too
        for (int stop = 1; stop <= 20; stop++) begin
            run_for(0, 1);
            run_for(1, HOLD_CLOCKS + stop);
        end
        foreach (stops[i]) begin
            run_for(0, 2);
            run_for(1, HOLD_CLOCKS + stops[i]);
        end

        // run toggling every clock
        for (int i = 0; i < 40; i++)
            run_for(i % 2, 1);

        // rst_n pulsed mid-ramp, between two edges and across several
        for (int length = 0; length <= 4; length++) begin
            run_for(1, 150);
            reset_for(length);
            run_for(1, 20);
        end

        // rst_n pulsed during the hold and at 255
        run_for(1, 50);
        run_for(0, 1);
        reset_for(1);
        run_for(1, 280);
        reset_for(0);
        run_for(1, 280);

        // rst_n released with run low, then run raised at each clock of the hold
        for (int wait_clocks = 0; wait_clocks <= SYNC_STAGES + HOLD_CLOCKS + 1; wait_clocks++) begin
            run = 1'b0;
            reset_for(2);
            run_for(0, wait_clocks);
            run_for(1, 10);
        end

        // random run and rst_n from a fixed seed
        run_left = 0;
        for (int cycle = 0; cycle < RANDOM_CYCLES; cycle++) begin
            if (uniform(1, 1500) == 1)
                reset_for(uniform(0, 4));
            if (run_left == 0) begin
                run = ~run;
                run_left = uniform(0, 1) ? uniform(1, 8) : uniform(1, 400);
            end
            run_left--;
            clocks(1);
        end

        $display("cycles = %0d", cycles);
        $display("checks = %0d", checks);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
