// incilock_clkdiv testbench

`timescale 1ns / 1ps

module clkdiv_tb;

    localparam realtime PERIOD = 500.0;
    localparam int START_EDGES = 3;
    localparam int MIN_PERIODS = 8;
    localparam int RANDOM_CHANGES = 300;
    localparam int RESETS = 40;

    logic       clk = 1'b0;
    logic       rst_n;
    logic [2:0] sel;
    wire        clk_div;

    incilock_clkdiv dut (
        .clk(clk),
        .rst_n(rst_n),
        .sel(sel),
        .clk_div(clk_div)
    );

    always #(PERIOD / 2) clk = ~clk;

    integer seed = 20601;
    int failures = 0;
    int reset_unknowns = 0;
    int periods [8];
    int transitions [8][8];

    function automatic int divisor(input logic [2:0] code);
        case (code)
            3'd0:    return 2;
            3'd1:    return 4;
            3'd2:    return 8;
            3'd3:    return 16;
            3'd4:    return 32;
            3'd5:    return 64;
            3'd6:    return 96;
            default: return 128;
        endcase
    endfunction

    function automatic int pick(input int low, input int high);
        int span;
        span = high - low + 1;
        return low + (($random(seed) % span) + span) % span;
    endfunction

    task automatic fail(input string message);
        failures++;
        $display("FAIL at %0.3f ns: %s", $realtime, message);
    endtask

    // Reference model
    // A period starts on a rising edge of clk_div and runs at the ratio that sel held on that
    // clk edge, and both halves last N/2 clk periods. The bench never moves sel on a clk edge,
    // so the model can read it on the rising edge of clk_div. After a reset release the two
    // synchroniser stages take two clk edges, and the first period starts on the third.
    logic      tracking = 1'b0;
    logic      starting = 1'b0;
    logic      seen_reset = 1'b0;
    int        ratio = 0;
    int        last_code = -1;
    realtime   last_edge = 0.0;
    realtime   next_edge = 0.0;
    int        release_edges = 0;

    always @(negedge rst_n) begin
        seen_reset = 1'b1;
        tracking = 1'b0;
        starting = 1'b0;
        last_code = -1;
    end

    always @(posedge rst_n) begin
        release_edges = 0;
        starting = 1'b1;
    end

    always @(posedge clk) if (starting) release_edges++;

    always @(posedge clk_div) begin
        if (rst_n === 1'b1) begin
            if (tracking && $realtime != next_edge)
                fail($sformatf("low time %0.3f ns where N %0d gives %0.3f ns",
                               $realtime - last_edge, ratio, PERIOD * ratio / 2));
            if (starting && release_edges != START_EDGES)
                fail($sformatf("first rising edge on clk edge %0d after the reset release, not %0d",
                               release_edges, START_EDGES));
            if (last_code >= 0) transitions[last_code][sel]++;
            ratio = divisor(sel);
            periods[sel]++;
            last_code = sel;
            last_edge = $realtime;
            next_edge = $realtime + PERIOD * ratio / 2;
            tracking = 1'b1;
            starting = 1'b0;
        end
    end

    always @(negedge clk_div) begin
        if (rst_n === 1'b1 && tracking) begin
            if ($realtime != next_edge)
                fail($sformatf("high time %0.3f ns where N %0d gives %0.3f ns",
                               $realtime - last_edge, ratio, PERIOD * ratio / 2));
            last_edge = $realtime;
            next_edge = $realtime + PERIOD * ratio / 2;
        end
    end

    // Flag missing edges
    always @(negedge clk) begin
        if (rst_n === 1'b1 && tracking && $realtime > next_edge + PERIOD / 4) begin
            fail($sformatf("no edge %0.3f ns after the last one, N %0d", $realtime - last_edge, ratio));
            tracking = 1'b0;
        end
        if (rst_n === 1'b1 && starting && release_edges > START_EDGES) begin
            fail($sformatf("no rising edge within %0d clk edges of the reset release", START_EDGES));
            starting = 1'b0;
        end
    end

    // Count unknown outputs once reset has been asserted
    always @(clk or clk_div) begin
        #0.001;
        if (seen_reset && $isunknown(clk_div)) reset_unknowns++;
    end

    // Change sel between clk edges
    task automatic change_sel(input logic [2:0] code);
        @(posedge clk);
        #(PERIOD * pick(2, 98) / 100.0);
        sel = code;
    endtask

    // Start a period at the given code
    task automatic settle(input logic [2:0] code);
        #1 sel = code;
        @(posedge clk_div);
    endtask

    task automatic reset_pulse(input int mode);
        realtime width;

        // Assert at a random time, inside the high or the low half, or 1 ps after or before a
        // rising clk edge
        case (mode)
            0: #(PERIOD * pick(0, 2000) / 7.0);
            1: begin
                @(posedge clk_div);
                #(PERIOD * ratio * pick(5, 45) / 100.0);
            end
            2: begin
                @(negedge clk_div);
                #(PERIOD * ratio * pick(5, 45) / 100.0);
            end
            3: begin
                @(posedge clk);
                #0.001;
            end
            default: begin
                @(negedge clk);
                #(PERIOD / 2 - 0.001);
            end
        endcase
        rst_n = 1'b0;

        #(PERIOD / 100);
        if (clk_div !== 1'b0) fail($sformatf("clk_div is %b during reset", clk_div));

        width = PERIOD * pick(3, 500) / 100.0;
        if (pick(0, 3) == 0) width = PERIOD * pick(1, 9) / 100.0;
        sel = pick(0, 7);
        #(width);
        if (clk_div !== 1'b0) fail($sformatf("clk_div is %b during reset", clk_div));
        rst_n = 1'b1;

        repeat (pick(1, 3)) @(posedge clk_div);
    endtask

    // Stop a run that hangs
    initial begin
        #(PERIOD * 400000);
        $display("FAIL: the run passed its %0d clk periods", 400000);
        $fatal(1);
    end

    initial begin
        int code, target;

        // Power-on reset
        sel = 3'd0;
        #1 rst_n = 1'b0;
        #(PERIOD * 2.3);
        if (clk_div !== 1'b0) fail($sformatf("clk_div is %b during reset", clk_div));
        rst_n = 1'b1;

        // Run each ratio in turn
        $display("clkdiv_tb: each ratio");
        for (code = 0; code < 8; code++) begin
            change_sel(code);
            repeat (MIN_PERIODS + 2) @(posedge clk_div);
        end

        // Change the ratio at random points of a period, from every ratio to every ratio
        $display("clkdiv_tb: every change of ratio");
        for (code = 0; code < 8; code++)
            for (target = 0; target < 8; target++) begin
                settle(code);
                repeat (pick(0, divisor(code) - 1)) @(posedge clk);
                change_sel(target);
                @(posedge clk_div);
            end

        // Change it just after and just before a terminal count
        $display("clkdiv_tb: changes beside the terminal count");
        for (code = 0; code < 8; code++) begin
            settle(code);
            #(PERIOD * 0.3) sel = pick(0, 7);
            @(posedge clk_div);
            settle(code);
            repeat (divisor(code) - 1) @(posedge clk);
            #(PERIOD * 0.7) sel = pick(0, 7);
            @(posedge clk_div);
        end

        // Change it at random times, sometimes twice in one period
        $display("clkdiv_tb: %0d random changes", RANDOM_CHANGES);
        repeat (RANDOM_CHANGES) begin
            repeat (pick(0, 160)) @(posedge clk);
            change_sel(pick(0, 7));
        end

        // Reset at odd times, also inside either half of a period
        $display("clkdiv_tb: %0d resets", RESETS);
        for (code = 0; code < RESETS; code++) reset_pulse(code % 5);

        // Check that every ratio and every change of ratio ran
        for (code = 0; code < 8; code++) begin
            if (periods[code] < MIN_PERIODS)
                fail($sformatf("N %0d ran only %0d periods", divisor(code), periods[code]));
            for (target = 0; target < 8; target++)
                if (transitions[code][target] == 0)
                    fail($sformatf("no period at N %0d followed one at N %0d", divisor(target), divisor(code)));
        end

        for (code = 0; code < 8; code++)
            $display("clkdiv_tb: N %0d, %0d periods checked", divisor(code), periods[code]);
        $display("clkdiv_tb result: %0d failures, %0d reset unknowns", failures, reset_unknowns);
        $finish;
    end

endmodule
