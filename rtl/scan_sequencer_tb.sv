`timescale 1ns/1ps

// Self-checking testbench of scan_sequencer against a behavioural model of the ring.

module scan_sequencer_tb;

    localparam int PERIOD              = 10;
    localparam int RANDOM_CYCLES       = 6000;
    localparam int SEED                = 32'h5ca1_ab1e;
    localparam int REPORTED_MISMATCHES = 8;
    localparam int STDERR              = 32'h8000_0002;

    logic        clk   = 1'b0;
    logic        rst_n = 1'b0;
    logic        run   = 1'b0;
    logic [7:0]  dwell = 8'd0;
    logic [15:0] sel;
    logic [3:0]  index;
    logic        frame;

    int mismatches      = 0;
    int unknown_outputs = 0;
    int checked_cycles  = 0;

    scan_sequencer dut (
        .clk   (clk),
        .rst_n (rst_n),
        .run   (run),
        .dwell (dwell),
        .sel   (sel),
        .index (index),
        .frame (frame)
    );

    always #(PERIOD / 2) clk = !clk;

    // reference model
    logic [15:0] ring;
    int          held;
    logic        run_before;
    logic        ring_forced = 1'b0;

    // The model leaves its ring alone while the bench forces the DUT's sel, because the DUT's
    // own assignments to sel are overridden for that time too.
    always @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            ring       = 16'd0;
            held       = 0;
            run_before = 1'b0;
        end else begin
            if (run) begin
                if (!run_before || $countones(ring) != 1) begin
                    if (!ring_forced)
                        ring = 16'd1;
                    held = 1;
                end else if (held >= dwell + 1) begin
                    if (!ring_forced)
                        ring = {ring[14:0], ring[15]};
                    held = 1;
                end else begin
                    held = held + 1;
                end
            end
            run_before = run;
        end
    end

    // Index is defined for a one-hot ring and for an empty one, and is not compared otherwise.
    function automatic bit index_defined(input logic [15:0] value);
        return $countones(value) <= 1;
    endfunction

    function automatic logic [3:0] position(input logic [15:0] value);
        for (int bit_number = 0; bit_number < 16; bit_number++)
            if (value[bit_number])
                return bit_number[3:0];
        return 4'd0;
    endfunction

    // comparison
    task automatic report(input string name, input logic [15:0] expected, input logic [15:0] got);
        mismatches++;
        if (mismatches <= REPORTED_MISMATCHES)
            $fdisplay(STDERR, "scan_sequencer_tb: cycle %0d (%0d ns): %s expected 'h%0h, got 'h%0h",
                      checked_cycles, $time, name, expected, got);
    endtask

    task automatic compare();
        unknown_outputs += $isunknown(sel) + $isunknown(index) + $isunknown(frame);
        if (sel !== ring)
            report("sel", ring, sel);
        if (index_defined(ring) && index !== position(ring))
            report("index", position(ring), index);
        if (frame !== ring[0])
            report("frame", ring[0], frame);
    endtask

    // Outputs are sampled 1 ns after each rising edge, and inputs change right after the sample.
    task automatic cycles(input int count);
        repeat (count) begin
            @(posedge clk);
            #1;
            compare();
            checked_cycles++;
        end
    endtask

    task automatic expect_sel(input string name, input logic [15:0] expected);
        if (sel !== expected)
            report(name, expected, sel);
    endtask

    // asynchronous reset
    task automatic reset_mid_cycle(input int length);
        #3 rst_n = 1'b0;
        #1 compare();
        expect_sel("sel in reset", 16'd0);
        run   = 1'bx;
        dwell = 8'bx;
        cycles(length);
        run   = 1'b1;
        dwell = 8'd2;
        #2 rst_n = 1'b1;
    endtask
    // run low for some cycles; the first clock with run high again reloads pixel 0
    task automatic drop_run(input int low);
        run = 1'b0;
        cycles(low);
        run = 1'b1;
        cycles(1);
        expect_sel("sel reload after run", 16'd1);
    endtask

    // forced ring
    logic [15:0] forced_value;

    task automatic force_ring(input logic [15:0] value, input int length);
        forced_value = value;
        force dut.sel = forced_value;
        ring        = value;
        ring_forced = 1'b1;
        cycles(length);
        release dut.sel;
        ring_forced = 1'b0;
        cycles(1);
        expect_sel("sel reloaded after force", 16'd1);
    endtask

    // random stimulus
    int unsigned seed = SEED;

    function automatic int unsigned draw(input int unsigned span);
        return $urandom(seed) % span;
    endfunction

    task automatic random_cycles(input int count);
        repeat (count) begin
            if (run ? draw(48) == 0 : draw(3) == 0)
                run = !run;
            if (draw(24) == 0)
                case (draw(20))
                    0:       dwell = draw(256);
                    1, 2, 3: dwell = draw(16);
                    default: dwell = draw(4);
                endcase
            if (draw(1500) == 0)
                reset_mid_cycle(1 + draw(3));
            cycles(1);
        end
    endtask

    initial begin
        // reset with unknown inputs
        run   = 1'bx;
        dwell = 8'bx;
        cycles(4);
        run   = 1'b0;
        dwell = 8'd3;
        #2 rst_n = 1'b1;

        // idle, then two frames
        cycles(5);
        expect_sel("sel idle", 16'd0);
        run = 1'b1;
        cycles(1);
        expect_sel("sel first load", 16'd1);
        cycles(2 * 16 * 4);

        // run dropped mid-frame, for several cycles and for one
        cycles(4 * 6 + 1);
        drop_run(7);
        cycles(4 * 5 + 2);
        drop_run(1);
        cycles(4 * 3);

        // dwell raised, lowered below the count, set to 0 and raised again
        dwell = 8'd9;
        cycles(10 * 2 + 7);
        dwell = 8'd2;
        cycles(3 * 3);
        dwell = 8'd0;
        cycles(20);
        dwell = 8'd5;
        cycles(6 * 3 + 2);
        dwell = 8'd1;
        cycles(2 * 4 + 1);
        dwell = 8'd0;
        cycles(3);
        dwell = 8'd4;
        cycles(5 * 4);

        // reset mid-frame
        dwell = 8'd1;
        cycles(2 * 7);
        reset_mid_cycle(3);
        cycles(1);
        expect_sel("sel load after reset", 16'd1);
        cycles(2 * 16 + 5);

        // reset released with run low
        #3 rst_n = 1'b0;
        run = 1'b0;
        #2 rst_n = 1'b1;
        cycles(4);
        expect_sel("sel idle after reset", 16'd0);
        run = 1'b1;
        cycles(2 * 9 + 1);

        // The ring is forced with run high. With run low the DUT holds its index register while
        // sel is forced empty, so index reads nonzero with nothing selected until run rises.
        force_ring(16'h0000, 2);
        cycles(2 * 6);
        force_ring(16'h0810, 1);
        cycles(2 * 16 + 1);
        force_ring(16'h0101, 3);
        cycles(2 * 4);
        force_ring(16'hffff, 1);
        cycles(2 * 3);

        // long dwell
        dwell = 8'd255;
        cycles(256 * 3 + 10);
        dwell = 8'd0;
        cycles(16);

        // random
        random_cycles(RANDOM_CYCLES);

        $display("mismatches = %0d", mismatches);
        $display("unknown_outputs = %0d", unknown_outputs);
        $display("checked_cycles = %0d", checked_cycles);
        $finish(0);
    end

endmodule
