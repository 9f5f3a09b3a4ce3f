// Self-checking bench of the sequencer inside the untimed macro model, against a reference memory.
`timescale 1ns/1ps

module seq_bench;

    localparam real TQ = 5.0;          // clk4 period, ns
    localparam real DRIVE = 0.3;       // inputs change this long after a rising edge, ns
    localparam real CHECK = 0.8;       // outputs are compared this long after a rising edge, ns
    localparam int  RANDOM_ACCESSES = 600;
    localparam int  SHOWN = 20;        // failures printed in full

    logic       clk4 = 1'b0;
    logic       rst_n = 1'b1;
    logic       cs = 1'b0;
    logic       we = 1'b0;
    logic [4:0] addr = '0;
    logic [7:0] din = '0;
    logic [2:0] code = 3'b011;
    logic [7:0] dout;
    logic       ready, valid;

    sram_model dut (.clk4, .rst_n, .cs, .we, .addr, .din, .code, .dout, .ready, .valid);

    always #(TQ / 2) clk4 = ~clk4;

    int failures = 0;
    int reads_checked = 0;
    int writes_done = 0;
    int resets_done = 0;
    int seed = 20261224;

    task automatic fail(input string message);
        failures++;
        if (failures <= SHOWN) $display("FAIL at %.2f ns: %s", $realtime, message);
    endtask

    // REFERENCE
    // The expected state after each rising edge: step is the edge of the access in flight (0 to
    // 3 for E0 to E3) or -1 when idle.
    int         step = -1;
    bit         op_write;
    logic [4:0] op_addr;
    logic [7:0] op_data;
    int         reset_edges = 0;
    bit         started = 1'b0;

    logic       want_pre_n, want_rd, want_wl_en, want_sae, want_wr_en, want_valid;
    logic [1:0] want_col_sel;
    logic [4:1] want_a;
    logic [7:0] want_dout;

    logic [7:0] memory [32];
    logic [7:0] other [32];            // the old value of a word whose write was cut by reset
    bit         either [32];

    task automatic strobes(input logic pre, input logic read, input logic wordline,
                           input logic sense, input logic drive);
        want_pre_n = pre;
        want_rd = read;
        want_wl_en = wordline;
        want_sae = sense;
        want_wr_en = drive;
    endtask

    task automatic advance;
        if (step == 3) step = -1;
        if (step >= 0) begin
            step++;
        end else if (cs) begin
            step = 0;
            op_write = we;
            op_addr = addr;
            op_data = din;
            want_a = addr[4:1];
            want_col_sel = addr[0] ? 2'b10 : 2'b01;
            want_valid = 1'b0;
        end

        if (step < 0) return;
        if (op_write) begin
            case (step)
                0: strobes(1'b0, 1'b0, 1'b0, 1'b0, 1'b0);
                1: strobes(1'b1, 1'b0, 1'b1, 1'b0, 1'b1);
                2: begin
                    strobes(1'b1, 1'b0, 1'b0, 1'b0, 1'b1);
                    memory[op_addr] = op_data;
                    either[op_addr] = 1'b0;
                end
                3: begin
                    strobes(1'b0, 1'b0, 1'b0, 1'b0, 1'b0);
                    writes_done++;
                end
            endcase
        end else begin
            case (step)
                0: strobes(1'b1, 1'b1, 1'b1, 1'b1, 1'b0);
                1, 2: strobes(1'b1, 1'b1, 1'b0, 1'b1, 1'b0);
                3: begin
                    strobes(1'b0, 1'b0, 1'b0, 1'b0, 1'b0);
                    want_dout = memory[op_addr];
                    want_valid = 1'b1;
                end
            endcase
        end
    endtask

    // A write cut while its wordline is up may leave either word in the cells, so the next read
    // of that word accepts either and then holds to what it read.
    task automatic check_dout;
        if (op_write || step != 3) begin
            if (dout !== want_dout) fail($sformatf("dout %h, held value %h", dout, want_dout));
            return;
        end

        reads_checked++;
        if (either[op_addr] && dout === other[op_addr]) begin
            memory[op_addr] = other[op_addr];
            want_dout = dout;
        end
        either[op_addr] = 1'b0;
        if (dout !== want_dout)
            fail($sformatf("read of word %0d gave %h, expected %h", op_addr, dout, want_dout));
    endtask

    task automatic compare(input string name, input logic [7:0] got, input logic [7:0] want);
        if (got !== want)
            fail($sformatf("%s is %0h, expected %0h at step %0d of a %s", name, got, want, step,
                           op_write ? "write" : "read"));
    endtask

    task automatic check_lines;
        compare("pre_n", dut.pre_n, want_pre_n);
        compare("rd", dut.rd, want_rd);
        compare("wl_en", dut.wl_en, want_wl_en);
        compare("sae", dut.sae, want_sae);
        compare("wr_en", dut.wr_en, want_wr_en);
        compare("a", dut.a, want_a);
        compare("col_sel", dut.col_sel, want_col_sel);
        compare("valid", valid, want_valid);
        if (op_write && step >= 0) compare("d", dut.d, op_data);
        check_dout();

        // ready is left out during reset, where no request is taken whatever it shows.
        if (rst_n) compare("ready", ready, step < 0 || step == 3);
    endtask

    // Sampled at the edge, before the sequencer moves, with the inputs the driver set earlier.
    always @(posedge clk4) begin
        if (!rst_n) begin
            reset_edges++;
            if (reset_edges >= 2) begin
                strobes(1'b0, 1'b0, 1'b0, 1'b0, 1'b0);
                want_a = '0;
                want_col_sel = 2'b00;
                want_dout = '0;
                want_valid = 1'b0;
                started = 1'b1;
            end
        end else if (started) begin
            advance();
        end
        #(CHECK);
        if (started) check_lines();
    end

    // Reset drops wl_en, sae and wr_en at once and leaves pre_n and rd for its second edge.
    always @(negedge rst_n) begin
        if (started && op_write && step == 1) begin
            other[op_addr] = memory[op_addr];
            memory[op_addr] = op_data;
            either[op_addr] = 1'b1;
        end
        step = -1;
        reset_edges = 0;
        want_wl_en = 1'b0;
        want_sae = 1'b0;
        want_wr_en = 1'b0;
        #(0.01);
        if (started) begin
            compare("wl_en at reset", dut.wl_en, 1'b0);
            compare("sae at reset", dut.sae, 1'b0);
            compare("wr_en at reset", dut.wr_en, 1'b0);
            compare("pre_n at reset", dut.pre_n, want_pre_n);
            compare("rd at reset", dut.rd, want_rd);
        end
    end

    // OVERLAPS
    // Checked 10 ps after any change of the strobes, when a clock edge or reset has settled.
    always @(dut.pre_n, dut.wl_en, dut.sae, dut.wr_en, dut.rd) begin
        #(0.01);
        if (started) begin
            if (dut.wl_en && !dut.pre_n) fail("precharge on under a raised wl_en");
            if (dut.wl_en && dut.rd && !dut.sae) fail("read wl_en high without sae");
            if (dut.sae && !dut.rd) fail("sae high outside a read");
            if (dut.sae && !dut.pre_n) fail("sae high with precharge on");
            if (dut.wr_en && (dut.sae || dut.rd)) fail("wr_en high in a read");
        end
    end

    // sae rises at the very edge that raises a read's wl_en, and falls at the edge that lowers
    // rd and pre_n, right after dout has taken q.
    always @(posedge dut.sae) begin
        #(0.01);
        if (started && !(dut.wl_en && dut.rd)) fail("sae rose without a read wl_en");
    end

    always @(negedge dut.sae) begin
        #(0.01);
        if (started && rst_n && (dut.rd || dut.pre_n)) fail("sae fell before rd and pre_n");
        if (started && rst_n && !valid) fail("sae fell before dout took q");
    end

    // DRIVER
    // The driver sits DRIVE after a rising edge between calls. A request raises cs there and
    // holds it, with its fields, until an edge takes it, and returns DRIVE after that edge (E0).
    int since_e0 = 0;
    int first_seen [9];                // requests by the edge after the last E0 that first sees cs

    task automatic next_edge;
        @(posedge clk4);
        #(DRIVE);
        since_e0++;
    endtask

    // cs is raised after edge E0 + lead of the access before, so a lead of 0 to 3 is back to back
    // and a lead of 4 or more leaves lead - 3 idle edges.
    task automatic request(input int lead, input logic write, input logic [4:0] address,
                           input logic [7:0] data);
        bit taken = 1'b0;

        while (since_e0 < lead) next_edge();
        if (since_e0 < 8) first_seen[since_e0 + 1]++;
        cs = 1'b1;
        we = write;
        addr = address;
        din = data;
        while (!taken) begin
            @(posedge clk4);
            taken = ready && rst_n;
            #(DRIVE);
        end
        cs = 1'b0;
        we = $random(seed);
        addr = $random(seed);
        din = $random(seed);
        since_e0 = 0;
    endtask

    // rst_n falls halfway after edge E0 + offset, stays low over the given number of rising
    // edges, and rises halfway to the next edge.
    task automatic reset_after(input int offset, input int edges);
        while (since_e0 < offset) next_edge();
        #(TQ / 2 - DRIVE) rst_n = 1'b0;
        repeat (edges) @(posedge clk4);
        #(TQ / 2) rst_n = 1'b1;
        @(posedge clk4);
        #(DRIVE);
        since_e0 = 8;
        resets_done++;
    endtask

    function automatic logic [7:0] random_byte;
        return $random(seed);
    endfunction

    // STIMULUS
    initial begin
        int lead, pick;
        logic write;
        logic [4:0] address;

        repeat (2) next_edge();
        reset_after(0, 2);

        // Fill, back to back
        for (int word = 0; word < 32; word++) request(0, 1'b1, word, random_byte());

        // Every request phase after a read and after a write
        for (int first = 0; first < 2; first++)
            for (int second = 0; second < 2; second++)
                for (lead = 0; lead <= 4; lead++) begin
                    address = $random(seed);
                    request(lead, first, address, random_byte());
                    request(lead, second, address ^ 5'd1, random_byte());
                    request(0, 1'b0, address, 8'h00);
                    request(0, 1'b0, address ^ 5'd1, 8'h00);
                end

        // Reset at each edge of a read and of a write, then read the words back
        for (int offset = 0; offset < 4; offset++)
            for (int first = 0; first < 2; first++) begin
                address = $random(seed);
                request(2, first, address, random_byte());
                reset_after(offset, 2);
                request(0, 1'b0, address, 8'h00);
                request(0, 1'b0, address, 8'h00);
            end

        // A longer reset, and a request held through a reset
        request(1, 1'b0, 5'd7, 8'h00);
        reset_after(1, 3);
        request(0, 1'b0, 5'd7, 8'h00);
        fork
            request(1, 1'b1, 5'd12, 8'ha5);
            begin
                #(2 * TQ + 1.0);
                rst_n = 1'b0;
                repeat (2) @(posedge clk4);
                #(TQ / 2) rst_n = 1'b1;
                resets_done++;
            end
        join
        request(0, 1'b0, 5'd12, 8'h00);

        // Random traffic with gaps and the odd reset
        for (int count = 0; count < RANDOM_ACCESSES; count++) begin
            pick = $unsigned($random(seed)) % 16;
            lead = (pick < 8) ? pick % 4 : 4 + pick % 4;
            write = $random(seed);
            address = $random(seed);
            request(lead, write, address, random_byte());
            if ($unsigned($random(seed)) % 50 == 0) reset_after($unsigned($random(seed)) % 4, 2);
        end

        // Read every word back
        for (int word = 0; word < 32; word++) request(0, 1'b0, word, 8'h00);
        repeat (8) next_edge();

        $display("%0d reads checked, %0d writes, %0d resets", reads_checked, writes_done, resets_done);
        $display("requests by the edge after the last E0 that first sees cs, E1 to E8: %0d %0d %0d %0d %0d %0d %0d %0d",
                 first_seen[1], first_seen[2], first_seen[3], first_seen[4],
                 first_seen[5], first_seen[6], first_seen[7], first_seen[8]);
        $display("failures = %0d", failures);
        $finish(0);
    end

    // A driver that never gets its request taken stops here.
    initial begin
        #(TQ * 40000);
        fail("watchdog, the bench did not finish in 40000 clock periods");
        $display("failures = %0d", failures);
        $finish(0);
    end

endmodule
