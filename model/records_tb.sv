// March C- or random traffic through the timed model, checked against a reference array.
`timescale 1ns/1ps

module records_tb;

    localparam real T_CLOCK = 5.0;  // ns, clk4 period
    localparam int  SHOWN = 10;     // errors printed in full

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

    always #(T_CLOCK / 2) clk4 = !clk4;

    int writes = 0;
    int reads = 0;
    int errors = 0;
    int x_reads = 0;

    logic [7:0] reference [32];

    // CHECK
    // dout is captured at E3, three edges after the edge that took the read, and is compared at the
    // falling edge after it, before the next request can be taken at E4.
    bit         pending = 1'b0;
    real        due;
    logic [4:0] pending_word;
    logic [7:0] expected;

    always @(negedge clk4) if (pending && $realtime > due) begin
        pending = 1'b0;
        reads++;
        if ($isunknown(dout)) begin
            x_reads++;
        end else if (dout !== expected) begin
            errors++;
            if (errors <= SHOWN)
                $display("error at %.2f ns: word %0d read %h, expected %h", $realtime, pending_word, dout, expected);
        end
    end

    // REQUEST
    // An early request raises cs while the access before is still in flight and holds it until
    // the sequencer takes it. ready is sampled at the edge itself, before the sequencer's flops move.
    task automatic request(input bit write, input logic [4:0] word, input logic [7:0] data, input bit early);
        int edges = 0;

        @(negedge clk4);
        if (!early) while (!ready) @(negedge clk4);
        cs = 1'b1;
        we = write;
        addr = word;
        din = data;
        do begin
            @(posedge clk4);
            edges++;
            if (edges > 8) $fatal(1, "records_tb: request not taken at %.2f ns", $realtime);
        end while (!ready);

        if (write) begin
            reference[word] = data;
            writes++;
        end else begin
            pending = 1'b1;
            due = $realtime + 3.0 * T_CLOCK;
            pending_word = word;
            expected = reference[word];
        end

        @(negedge clk4);
        cs = 1'b0;
        we = 1'b0;
    endtask

    // MARCH C-
    // Up, down and either order over the 32 words, with the data background and its complement.
    task automatic march_element(input bit down, input int first, input logic [7:0] value, input int second);
        for (int step = 0; step < 32; step++) begin
            logic [4:0] word;

            word = down ? 5'(31 - step) : 5'(step);
            if (first == 0) request(1'b0, word, value, 1'b0);
            if (first == 1) request(1'b1, word, value, 1'b0);
            if (second == 1) request(1'b1, word, ~value, 1'b0);
        end
    endtask

    task automatic march(input logic [7:0] background);
        march_element(1'b0, 1, background, 0);   // w0
        march_element(1'b0, 0, background, 1);   // r0 w1
        march_element(1'b0, 0, ~background, 1);  // r1 w0
        march_element(1'b1, 0, background, 1);   // r0 w1
        march_element(1'b1, 0, ~background, 1);  // r1 w0
        march_element(1'b0, 0, background, 0);   // r0
    endtask

    // TRAFFIC
    // Every word is written first. A quarter of the accesses reuse the last word, a quarter wait
    // 1 to 8 idle periods, a quarter are raised early, and the others follow back to back.
    task automatic traffic(input int count, input int seed);
        logic [4:0] word = '0;

        for (int k = 0; k < 32; k++) request(1'b1, 5'(k), 8'($random(seed)), 1'b0);

        for (int k = 0; k < count; k++) begin
            int draw;

            draw = $random(seed);
            if (draw[1:0] != 2'b00) word = 5'($random(seed));
            if (draw[3:2] == 2'b00) repeat (1 + draw[6:4]) @(negedge clk4);
            request(draw[7], word, 8'($random(seed)), draw[9:8] == 2'b00);
        end
    endtask

    initial begin
        int value, count, seed;
        string test;

        if ($value$plusargs("code=%d", value)) code = value[2:0];
        seed = 1;
        if ($value$plusargs("seed=%d", value)) seed = value;
        repeat (3) @(negedge clk4);
        rst_n = 1'b1;

        if ($test$plusargs("march")) begin
            test = "march";
            march(8'h00);
            march(8'h55);
        end else if ($value$plusargs("traffic=%d", count)) begin
            test = "traffic";
            traffic(count, seed);
        end else begin
            $fatal(1, "records_tb: give +march or +traffic=COUNT");
        end

        repeat (6) @(negedge clk4);
        if (pending) $fatal(1, "records_tb: the last read was never checked");
        $display("test = %s, code = %0d", test, code);
        $display("writes = %0d", writes);
        $display("reads = %0d", reads);
        $display("errors = %0d", errors);
        $display("x_reads = %0d", x_reads);
        if (errors) $fatal(1, "records_tb: %0d read errors", errors);
        $finish;
    end

endmodule
