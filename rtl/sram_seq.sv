// Access sequencer for the arolow-sram macro, four clk4 edges per access.
`timescale 1ns/1ps

module sram_seq (
    input  logic       clk4,
    input  logic       rst_n,
    input  logic       cs,
    input  logic       we,
    input  logic [4:0] addr,
    input  logic [7:0] din,
    input  logic [7:0] q,        // sense amplifier outputs
    output logic       pre_n,
    output logic       wl_en,
    output logic       rd,
    output logic       sae,
    output logic       wr_en,
    output logic [1:0] col_sel,
    output logic [4:1] a,
    output logic [7:0] d,
    output logic [7:0] dout,
    output logic       ready,    // cs is taken at the next edge
    output logic       valid     // dout holds the last read
);

    // RESET
    // The phase and strobe flops clear as soon as rst_n falls, and their clear is lifted at the
    // first clock edge of the reset, so the release never races the edge after rst_n rises. From
    // then on rst_n holds them clear through their D inputs, as it does from power-up.
    logic reset_seen;            // rst_n was low at the edge before
    logic clear_n;               // clear of the phase and strobe flops
    logic hold;                  // first edge of a reset
    logic clear;                 // second and later edges of a reset

    always_ff @(posedge clk4) reset_seen <= !rst_n;

    assign clear_n = rst_n || reset_seen;
    assign hold    = !rst_n && !reset_seen;
    assign clear   = !rst_n && reset_seen;

    // PHASE AND STROBES
    // One-hot, one ring for reads and one for writes, each flop named after the edge it follows.
    // last marks E2 of either.
    // A write opens its wordline and driver at E1, an edge after its address, column and data,
    // so a late one of those lands on bitlines that precharge still holds.
    // A read raises sae with wl_en. sae only opens the sense window, and the macro fires its
    // amplifiers once its replica column is done as well.
    logic busy, last;
    logic read0, read1, read2;
    logic write0, write1;
    logic take;

    assign take  = rst_n && cs && !busy;
    assign ready = !busy;

    always_ff @(posedge clk4 or negedge clear_n) begin
        if (!clear_n) begin
            busy   <= 1'b0;
            last   <= 1'b0;
            read0  <= 1'b0;
            read1  <= 1'b0;
            read2  <= 1'b0;
            write0 <= 1'b0;
            write1 <= 1'b0;
            wl_en  <= 1'b0;
            sae    <= 1'b0;
            wr_en  <= 1'b0;
        end else begin
            busy   <= take || (rst_n && busy && !last);
            last   <= rst_n && (read1 || write1);
            read0  <= take && !we;
            read1  <= rst_n && read0;
            read2  <= rst_n && read1;
            write0 <= take && we;
            write1 <= rst_n && write0;
            wl_en  <= (take && !we) || (rst_n && write0);
            sae    <= (take && !we) || (rst_n && (read0 || read1));
            wr_en  <= rst_n && (write0 || write1);
        end
    end

    // REQUEST AND PRECHARGE
    // The first edge of a reset holds every line below, and the second returns them to idle, a full
    // period after wl_en fell. At the first edge a reset just before it would turn precharge on
    // while the decoder still holds the wordline up.
    // pre_n drives only its pin and holds through a copy, because the read window leaves no room
    // for the load of its own feedback at ff. The copy tests read2 as well, which never changes its
    // value, so that synthesis keeps the two flops apart.
    logic pre_n_copy;

    always_ff @(posedge clk4) begin
        pre_n_copy <= (take && !we) || (rst_n && busy && !last && !read2) || (hold && pre_n_copy);
        pre_n      <= (take && !we) || (rst_n && busy && !last) || (hold && pre_n_copy);
        rd         <= (take && !we) || (rst_n && (read0 || read1)) || (hold && rd);
        valid      <= (rst_n && read2) || (valid && !take && !clear);

        if (take) begin
            col_sel <= addr[0] ? 2'b10 : 2'b01;
            a       <= addr[4:1];
            d       <= din;
        end else if (clear) begin
            col_sel <= 2'b00;
            a       <= '0;
            d       <= '0;
        end

        if (rst_n && read2) dout <= q;
        else if (clear) dout <= '0;
    end

endmodule
