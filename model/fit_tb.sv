// One write of 00 to word 0 and its read back, through the timed model, at the code and params given.
`timescale 1ns/1ps

module fit_tb;

    logic       clk4 = 1'b0;
    logic       rst_n = 1'b0;
    logic       cs = 1'b0;
    logic       we = 1'b0;
    logic [4:0] addr = '0;
    logic [7:0] din = '0;
    logic [2:0] code = 3'b011;
    logic [7:0] dout;
    logic       ready, valid;

    sram_model macro (.clk4, .rst_n, .cs, .we, .addr, .din, .code, .dout, .ready, .valid);

    always #2.5 clk4 = !clk4;

    task automatic request(input logic write, input logic [4:0] word, input logic [7:0] data);
        @(negedge clk4);
        while (!ready) @(negedge clk4);
        cs = 1'b1;
        we = write;
        addr = word;
        din = data;
        @(negedge clk4);
        cs = 1'b0;
    endtask

    initial begin
        integer value;

        if ($value$plusargs("code=%d", value)) code = value[2:0];
        repeat (3) @(negedge clk4);
        rst_n = 1'b1;
        request(1'b1, 5'd0, 8'h00);
        request(1'b0, 5'd0, 8'hff);
        @(posedge valid);
        #0.1;
        $display("access_ns = %0.4f", macro.access_ns);
        $display("split_mv = %0.2f", macro.split_mv);
        $display("read_errors = %0d", (dout === 8'h00) ? 0 : 1);
        $display("x_reads = %0d", $isunknown(dout) ? 1 : 0);
        $finish;
    end

    initial begin
        #400;
        $fatal(1, "fit_tb: the read never completed");
    end

endmodule
