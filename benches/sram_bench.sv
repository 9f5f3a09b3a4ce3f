// Request generator and checker around sram_seq, cosimulated with the macro's transistors.
`timescale 1ns/1ps

`ifdef SKEW
`define LATE_LINES
`elsif ROWS
`define LATE_LINES
`endif

module sram_bench (
`ifdef SKEW
    input  logic [13:0] sense,         // {hdr_off, rd at the pin, pa0, a1 at the pin, en_row, wl_en at the pin, q}, at 50% of VDD
`elsif ROWS
    input  logic [16:0] sense,         // {pg0, pb0, a3 at the pin, hdr_off, rd at the pin, pa0, a1 at the pin, en_row, wl_en at the pin, q}, at 50% of VDD
`else
    input  logic [7:0]  q,
`endif
`ifdef UNIQUE
    output logic [2:0]  code,
`endif
    output logic [18:0] pins
);

    localparam real TQ = 5.0;          // clk4 period, ns
    localparam int  RESET_EDGES = 4;

`ifdef UNIQUE
    localparam int PASSES = 2;         // address-unique data written once, read at code 011 and then 000
`else
    localparam int PASSES = 2;         // checkerboard, then its inverse
`endif

    logic       clk4 = 1'b0;
    logic       rst_n = 1'b0;
    logic       cs, we;
    logic [4:0] addr;
    logic [7:0] din;
    logic       pre_n, wl_en, rd, sae, wr_en, ready, valid;
    logic [1:0] col_sel;
    logic [4:1] a;
    logic [7:0] d, dout;
`ifdef LATE_LINES
    logic [7:0] q;

    assign q = sense[7:0];
`endif

    sram_seq seq (.clk4, .rst_n, .cs, .we, .addr, .din, .q, .pre_n, .wl_en, .rd, .sae, .wr_en,
                  .col_sel, .a, .d, .dout, .ready, .valid);

`ifdef LATE_LINES
    // LATE LINES
    // Each of these lines reaches the pins through a transport delay, zero except in the access
    // under test. The delay is changed only while the lines are still, so no edge is lost.
    // a3 and a4 take row_late on top of a_late.
    real  pre_n_late = 0.0, rd_late = 0.0, sae_late = 0.0, col_sel0_late = 0.0, col_sel1_late = 0.0;
    real  a_late = 0.0, row_late = 0.0, d_late = 0.0;
    logic pre_n_pin, rd_pin, sae_pin;
    logic [1:0] col_sel_pin;
    logic [4:1] a_pin;
    logic [7:0] d_pin;

    always @(pre_n) pre_n_pin <= #(pre_n_late) pre_n;
    always @(rd) rd_pin <= #(rd_late) rd;
    always @(sae) sae_pin <= #(sae_late) sae;
    always @(col_sel[0]) col_sel_pin[0] <= #(col_sel0_late) col_sel[0];
    always @(col_sel[1]) col_sel_pin[1] <= #(col_sel1_late) col_sel[1];
    always @(a[2:1]) a_pin[2:1] <= #(a_late) a[2:1];
    always @(a[4:3]) a_pin[4:3] <= #(a_late + row_late) a[4:3];
    always @(d) d_pin <= #(d_late) d;

    assign pins = {pre_n_pin, wl_en, rd_pin, sae_pin, wr_en, col_sel_pin, a_pin, d_pin};

    // Called when an access has returned. valid is cleared at each E0, so a read that never
    // happened leaves it low, and then every bit counts as wrong.
    function automatic int wrong_bits(input logic [7:0] expected);
        int wrong = 0;
        if (valid !== 1'b1) return 8;
        for (int i = 0; i < 8; i++)
            if (dout[i] !== expected[i]) wrong++;
        return wrong;
    endfunction

    // READ WINDOW EDGES
    // The edges of the on-time read that times the read window, at 50% of VDD.
    logic timing_read = 1'b0;
    real  wl_en_rise = 0.0;
    real  en_row_rise = 0.0;
    real  a1_fall = 0.0;
    real  pa0_rise = 0.0;
    real  rd_rise = 0.0;
    real  hdr_off_rise = 0.0;
    real  line_path;
    real  window;

    always @(posedge sense[8]) if (timing_read) wl_en_rise = $realtime;
    always @(posedge sense[9]) if (timing_read) en_row_rise = $realtime;
    always @(negedge sense[10]) if (timing_read) a1_fall = $realtime;
    always @(posedge sense[11]) if (timing_read) pa0_rise = $realtime;
    always @(posedge sense[12]) if (timing_read) rd_rise = $realtime;
    always @(posedge sense[13]) if (timing_read) hdr_off_rise = $realtime;

    // The longest of the line paths that both benches time, a1 to pa0 and rd to the header's gate,
    // and the one that the caller gives; a bench with no more paths gives a1's again.
    function automatic real longest_path(input real other);
        real longest = other;
        if (pa0_rise - a1_fall > longest) longest = pa0_rise - a1_fall;
        if (hdr_off_rise - rd_rise > longest) longest = hdr_off_rise - rd_rise;
        return longest;
    endfunction
`else
    assign pins = {pre_n, wl_en, rd, sae, wr_en, col_sel, a, d};
`endif

    always #(TQ / 2) clk4 = ~clk4;

    function automatic logic [7:0] pattern(input int pass, input logic [4:0] address);
`ifdef UNIQUE
        return {~address[2:0], address};
`else
        return {8{address[1] ^ address[0] ^ pass[0]}};
`endif
    endfunction

`ifdef UNIQUE
    initial code = 3'b011;

    // Called just after a falling edge, like access, and returns at the falling edge before the
    // next E0. The code pins change halfway through one idle access, well clear of rd.
    task automatic change_code(input logic [2:0] value);
        repeat (2) @(negedge clk4);
        code = value;
        repeat (2) @(negedge clk4);
    endtask
`endif

    // STIMULUS
    int correct = 0;
    int reads = 0;
    real capture_margin = 1.0e9;
    real last_change [8];

    for (genvar bit_index = 0; bit_index < 8; bit_index++) begin : change_times
        always @(q[bit_index]) last_change[bit_index] = $realtime;
    end

    // Called at time 0: holds reset over RESET_EDGES rising edges with no request, and returns just
    // after the falling edge that follows, where the first access starts.
    task automatic release_reset();
        cs = 1'b0;
        we = 1'b0;
        addr = '0;
        din = '0;
        repeat (RESET_EDGES) @(posedge clk4);
        @(negedge clk4);
        rst_n = 1'b1;
    endtask

    // Called just after a falling edge, so the request is taken at the next rising edge (E0)
    // and the call returns at the falling edge before the next access's E0.
    task automatic access(input logic write, input logic [4:0] address, input logic [7:0] data);
        cs = 1'b1;
        we = write;
        addr = address;
        din = data;
        @(negedge clk4);
        cs = 1'b0;
        repeat (3) @(negedge clk4);
    endtask

    task automatic check(input logic [7:0] expected, input real start);
        real latest;
        @(posedge valid);
        reads++;
        latest = start;
        for (int i = 0; i < 8; i++) begin
            if (dout[i] === expected[i]) correct++;
            if (last_change[i] > latest) latest = last_change[i];
        end
        // valid rises at E3, the capture edge. A read whose outputs never moved has no margin to show.
        if (latest > start && $realtime - latest < capture_margin)
            capture_margin = $realtime - latest;
    endtask

`ifdef SLICE
    // Called just after a falling edge, like access, and returns at a falling edge after the reset.
    // The reset comes 0.2 ns before the edge after the one that raises wl_en, E0 for a read and E1
    // for a write.
    task automatic interrupted_access(input logic write, input logic [4:0] address, input logic [7:0] data);
        cs = 1'b1;
        we = write;
        addr = address;
        din = data;
        @(negedge clk4) cs = 1'b0;
        if (write) @(negedge clk4);
        #(TQ / 2 - 0.2) rst_n = 1'b0;
        repeat (2) @(negedge clk4);
        rst_n = 1'b1;
    endtask

    // A 1 written and read back, then a 0, all in word 0, with reads at E0 = 42.5 ns and 82.5 ns.
    // Then a reset in mid-read at 107.3 ns and one in mid-write at 127.3 ns.
    initial begin
        release_reset();
        access(1'b1, 5'd0, 8'hff);
        access(1'b0, 5'd0, '0);
        access(1'b1, 5'd0, 8'h00);
        access(1'b0, 5'd0, '0);

        // Reset 4.8 ns after E0 of a read (word 0) and E1 of a write (word 2), 0.2 ns before the
        // next edge, which is the closest a reset can come to precharge under a raised wordline.
        interrupted_access(1'b0, 5'd0, '0);
        interrupted_access(1'b1, 5'd2, 8'h00);
    end
`elsif SKEW
    localparam real WRITE_SKEW = 2.0;  // ns, col_sel0, a and d of the write beside word 0

    int   errors = 0;
    int   late_errors = 0;

    // Word 0 is written 00 and words 3 and 2 (row 1) FF, then word 1 FF with col_sel0, a and d
    // late. The write of word 2 leaves column 0 selected and d at FF, so while col_sel0 is late
    // the write driver already drives the new data toward word 0's column. Word 0 is read back
    // after a read of word 3, on time, which also sets the read window. Five more pairs follow,
    // each with one line of the word 0 read late by the window (a, col_sel, pre_n, rd, sae).
    // E0 of access n is at 22.5 + 20 n ns.
    initial begin
        release_reset();

        access(1'b1, 5'd0, 8'h00);
        access(1'b1, 5'd3, 8'hff);
        access(1'b1, 5'd2, 8'hff);
        col_sel0_late = WRITE_SKEW;
        a_late = WRITE_SKEW;
        d_late = WRITE_SKEW;
        access(1'b1, 5'd1, 8'hff);
        col_sel0_late = 0.0;
        a_late = 0.0;
        d_late = 0.0;

        // ON-TIME READ
        access(1'b0, 5'd3, '0);
        timing_read = 1'b1;
        access(1'b0, 5'd0, '0);
        timing_read = 1'b0;
        errors = wrong_bits(8'h00);

        // The window is the enable's lead at the row gates less the longer of two line paths, a1
        // to its predecode line and rd to the header's gate, so a line late by it still acts
        // before en_row rises. An enable that never rose gives no window, and the late reads then
        // count as wrong.
        line_path = longest_path(pa0_rise - a1_fall);
        window = (en_row_rise - wl_en_rise) - line_path;
        if (window <= 0.0) begin
            window = 0.0;
            late_errors = 32;
        end

        // LATE READS
        for (int line = 0; line < 5; line++) begin
            access(1'b0, 5'd3, '0);
            case (line)
                0: a_late = window;
                1: begin
                    col_sel0_late = window;
                    col_sel1_late = window;
                end
                2: pre_n_late = window;
                3: rd_late = window;
                4: sae_late = window;
            endcase
            access(1'b0, 5'd0, '0);
            a_late = 0.0;
            col_sel0_late = 0.0;
            col_sel1_late = 0.0;
            pre_n_late = 0.0;
            rd_late = 0.0;
            sae_late = 0.0;
            late_errors += wrong_bits(8'h00);
        end

        $display("errors = %0d", errors);
        $display("late_errors = %0d", late_errors);
        $display("late_ns = %0.3f", window);
        $display("line_path_ns = %0.3f", line_path);
    end
`elsif ROWS
    int   errors = 0;
    real  a3_fall = 0.0;
    real  pb0_rise = 0.0;
    real  pg0_rise = 0.0;

    always @(negedge sense[14]) if (timing_read) a3_fall = $realtime;
    always @(posedge sense[15]) if (timing_read) pb0_rise = $realtime;
    always @(posedge sense[16]) if (timing_read) pg0_rise = $realtime;

    // Word 0 (row 0) is written 00, words 30 (row 15) and 2 (row 1) FF. Words 30 and 0 are read
    // on time, and the read of word 0, which moves all four address lines down, times the read
    // window. After word 2 is written again, words 30, 0, 30, 2 and 0 are read with a3 and a4
    // late by that window: up after a write and after a read, down after a read.
    // E0 of access n is at 22.5 + 20 n ns.
    initial begin
        release_reset();

        access(1'b1, 5'd0, 8'h00);
        access(1'b1, 5'd30, 8'hff);
        access(1'b1, 5'd2, 8'hff);

        // ON-TIME READS
        access(1'b0, 5'd30, '0);
        errors += wrong_bits(8'hff);
        timing_read = 1'b1;
        access(1'b0, 5'd0, '0);
        timing_read = 1'b0;
        errors += wrong_bits(8'h00);

        // The window is the enable's lead at the row gates less the longest of three line paths:
        // a1 to its predecode line ahead of the gated stage, a3 to its pb line, which must be up
        // when en_row has raised the pg line, and rd to the header's gate. An enable that never
        // rose gives no window, and the late reads then count as wrong.
        line_path = longest_path((pb0_rise - a3_fall) - (pg0_rise - en_row_rise));
        window = (en_row_rise - wl_en_rise) - line_path;
        if (window <= 0.0) begin
            window = 0.0;
            errors += 40;
        end

        // LATE READS
        access(1'b1, 5'd2, 8'hff);
        row_late = window;
        access(1'b0, 5'd30, '0);
        errors += wrong_bits(8'hff);
        access(1'b0, 5'd0, '0);
        errors += wrong_bits(8'h00);
        access(1'b0, 5'd30, '0);
        errors += wrong_bits(8'hff);
        access(1'b0, 5'd2, '0);
        errors += wrong_bits(8'hff);
        access(1'b0, 5'd0, '0);
        errors += wrong_bits(8'h00);
        row_late = 0.0;

        $display("errors = %0d", errors);
        $display("late_ns = %0.3f", window);
        $display("enable_lead_ns = %0.3f", en_row_rise - wl_en_rise);
        $display("a1_path_ns = %0.3f", pa0_rise - a1_fall);
        $display("a3_path_ns = %0.3f", pb0_rise - a3_fall);
        $display("pg_rise_ns = %0.3f", pg0_rise - en_row_rise);
        $display("rd_path_ns = %0.3f", hdr_off_rise - rd_rise);
    end
`else
    initial begin
        cs = 1'b0;
        we = 1'b0;
        addr = '0;
        din = '0;
        for (int i = 0; i < 8; i++) last_change[i] = 0.0;
        repeat (RESET_EDGES) @(posedge clk4);
        @(negedge clk4);
        rst_n = 1'b1;

        for (int pass = 0; pass < PASSES; pass++) begin
`ifdef UNIQUE
            if (pass > 0)
                change_code(3'b000);
            else
`endif
            for (int word = 0; word < 32; word++)
                access(1'b1, word[4:0], pattern(pass, word[4:0]));
            for (int word = 0; word < 32; word++) begin
                real start;
                // Output moves before E0 belong to the last access (q returning to idle).
                start = $realtime + 0.5 * TQ;
                fork
                    access(1'b0, word[4:0], '0);
                    check(pattern(pass, word[4:0]), start);
                join
            end
        end

        repeat (2) @(posedge clk4);
`ifdef UNIQUE
        $display("unique_errors = %0d", 8 * 32 * PASSES - correct);
`else
        $display("errors = %0d", 8 * 32 * PASSES - correct);
`endif
        $display("reads_done = %0d", reads);
        $display("capture_margin_ns = %0.3f", capture_margin);
    end
`endif

endmodule
