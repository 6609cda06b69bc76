`timescale 1ns/1ps

// Pixel-select sequencer of the row. A one-hot ring of sixteen select
// flip-flops advances one pixel every dwell+1 clock cycles while run is high,
// and frame is the select of pixel 0. The first clock with run high after run
// was low, or any clock with run high that finds the ring not exactly one-hot,
// loads pixel 0 and restarts the dwell count. While run is low every register
// holds, so the selected pixel stays on the bus.

module scan_sequencer (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        run,
    input  logic [7:0]  dwell,
    output logic [15:0] sel,
    output logic [3:0]  index,
    output logic        frame
);

    logic [7:0]  count;
    logic        run_last;
    logic        one_hot;
    logic        restart;
    logic        advance;

    // ring state
    assign one_hot = (sel != 16'd0) && ((sel & (sel - 16'd1)) == 16'd0);
    assign restart = !run_last || !one_hot;

    // A lowered dwell can leave count above it, so compare with >= to step at once.
    assign advance = count >= dwell;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            sel      <= 16'd0;
            index    <= 4'd0;
            count    <= 8'd0;
            run_last <= 1'b0;
        end else begin
            run_last <= run;
            if (run) begin
                if (restart) begin
                    sel   <= 16'd1;
                    index <= 4'd0;
                    count <= 8'd0;
                end else if (advance) begin
                    sel   <= {sel[14:0], sel[15]};
                    index <= index + 4'd1;
                    count <= 8'd0;
                end else begin
                    count <= count + 8'd1;
                end
            end
        end
    end

    assign frame = sel[0];

endmodule
