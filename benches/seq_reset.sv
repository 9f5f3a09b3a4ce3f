// Reset test of sram_seq alone: counts output bits that are x or z once reset has acted.
`timescale 1ns/1ps

module seq_reset;

    localparam real TQ = 5.0;          // clk4 period, ns
    localparam int  WIDTH = 29;        // output bits of sram_seq

    logic       clk4 = 1'b0;
    logic       rst_n = 1'b1;
    logic       cs = 1'b0;
    logic       we = 1'b0;
    logic [4:0] addr = '0;
    logic [7:0] din = '0;
    logic [7:0] q = 8'h5a;
    logic       pre_n, wl_en, rd, sae, wr_en, ready, valid;
    logic [1:0] col_sel;
    logic [4:1] a;
    logic [7:0] d, dout;

    sram_seq seq (.clk4, .rst_n, .cs, .we, .addr, .din, .q, .pre_n, .wl_en, .rd, .sae, .wr_en,
                  .col_sel, .a, .d, .dout, .ready, .valid);

    always #(TQ / 2) clk4 = ~clk4;

    // UNKNOWN BITS
    // Each output bit is watched from the moment reset has acted until the end, and is counted
    // once however often it goes unknown.
    logic [WIDTH-1:0] outputs;
    logic [WIDTH-1:0] unknown = '0;
    bit               armed = 1'b0;

    assign outputs = {pre_n, wl_en, rd, sae, wr_en, col_sel, a, d, dout, ready, valid};

    function automatic string port_of(input int index);
        if (index < 1) return "valid";
        if (index < 2) return "ready";
        if (index < 10) return "dout";
        if (index < 18) return "d";
        if (index < 22) return "a";
        if (index < 24) return "col_sel";
        if (index < 25) return "wr_en";
        if (index < 26) return "sae";
        if (index < 27) return "rd";
        if (index < 28) return "wl_en";
        return "pre_n";
    endfunction

    task automatic sample;
        for (int k = 0; k < WIDTH; k++)
            if (outputs[k] !== 1'b0 && outputs[k] !== 1'b1) unknown[k] = 1'b1;
    endtask

    always @(outputs) if (armed) sample();

    // STIMULUS
    // The sequencer powers up unknown, takes a reset held for exactly the two rising edges it
    // needs, then idles and runs a write and a read.
    task automatic next_edge;
        @(posedge clk4);
        #(0.3);
    endtask

    task automatic request(input logic write, input logic [4:0] address, input logic [7:0] data);
        cs = 1'b1;
        we = write;
        addr = address;
        din = data;
        next_edge();
        cs = 1'b0;
        repeat (5) next_edge();
    endtask

    initial begin
        repeat (3) next_edge();
        #(TQ / 2 - 0.3) rst_n = 1'b0;

        repeat (2) @(posedge clk4);
        #(0.01);
        armed = 1'b1;
        sample();

        #(TQ / 2) rst_n = 1'b1;
        repeat (8) next_edge();
        request(1'b1, 5'd9, 8'h3c);
        request(1'b0, 5'd9, 8'h00);
        repeat (8) next_edge();

        for (int k = 0; k < WIDTH; k++)
            if (unknown[k]) $display("unknown after reset: %s, bit %0d of the outputs", port_of(k), k);
        $display("unknown_outputs = %0d", $countones(unknown));
        $finish(0);
    end

endmodule
