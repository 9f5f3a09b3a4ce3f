// Timed model of the arolow-sram macro: the sequencer, the array and the read path as delays.
`timescale 1ns/1ps

module sram_model (
    input  logic       clk4,
    input  logic       rst_n,
    input  logic       cs,
    input  logic       we,
    input  logic [4:0] addr,
    input  logic [7:0] din,
    input  logic [2:0] code,
    output logic [7:0] dout,
    output logic       ready,
    output logic       valid
);

    // PARAMETERS
    // Read from the file that +params= names, one "name value" a line, as model_fit writes it for a
    // corner. Without a file the model is untimed: q follows sae at once and no code is refused.
    real vdd          = 1.8;  // V
    real t_line       = 0.0;  // ns, clk4 edge to a control line at the macro pins
    real t_open       = 0.0;  // ns, sae at the pin to the sense gates
    real t_sae        = 0.0;  // ns, done to the latch tails
    real t_latch      = 0.0;  // ns, latch tail to q at a split of vdd
    real tau_latch    = 0.0;  // ns, latch regeneration time constant
    real sigma_offset = 0.0;  // mV, sense amplifier offset sigma
    real row [8];             // ns, wl_en at the pin to the selected wordline at 50%, each code
    real detect [8];          // ns, wordline at 50% to done, after the row has closed, each code
    real split [8];           // mV, data line split at the latch tails, each code
    bit  timed = 1'b0;

    localparam real T_CLOCK = 5.0;  // ns, clk4 period; dout is captured 3 periods after E0

    initial begin : load
        string  file;
        logic [8*16-1:0] name;  // Icarus compares a packed name, not a string, in a case
        integer handle, count;
        real    value;

        foreach (split[k]) begin
            row[k] = 0.0;
            detect[k] = 0.0;
            split[k] = 0.0;
        end
        if ($value$plusargs("params=%s", file)) begin
            handle = $fopen(file, "r");
            if (handle == 0) $fatal(1, "sram_model: cannot open %s", file);
            while (!$feof(handle)) begin
                count = $fscanf(handle, "%s %f\n", name, value);
                if (count != 2) $fatal(1, "sram_model: unreadable line in %s", file);
                case (name)
                    "vdd":          vdd = value;
                    "t_line":       t_line = value;
                    "t_open":       t_open = value;
                    "t_sae":        t_sae = value;
                    "t_latch":      t_latch = value;
                    "tau_latch":    tau_latch = value;
                    "sigma_offset": sigma_offset = value;
                    "row0":         row[0] = value;
                    "row1":         row[1] = value;
                    "row2":         row[2] = value;
                    "row3":         row[3] = value;
                    "row4":         row[4] = value;
                    "row5":         row[5] = value;
                    "row6":         row[6] = value;
                    "row7":         row[7] = value;
                    "detect0":      detect[0] = value;
                    "detect1":      detect[1] = value;
                    "detect2":      detect[2] = value;
                    "detect3":      detect[3] = value;
                    "detect4":      detect[4] = value;
                    "detect5":      detect[5] = value;
                    "detect6":      detect[6] = value;
                    "detect7":      detect[7] = value;
                    "split0":       split[0] = value;
                    "split1":       split[1] = value;
                    "split2":       split[2] = value;
                    "split3":       split[3] = value;
                    "split4":       split[4] = value;
                    "split5":       split[5] = value;
                    "split6":       split[6] = value;
                    "split7":       split[7] = value;
                    default: $fatal(1, "sram_model: unknown parameter %s in %s", name, file);
                endcase
            end
            $fclose(handle);
            timed = 1'b1;
        end
    end

    // SEQUENCER
    logic       pre_n, wl_en, rd, sae, wr_en;
    logic [1:0] col_sel;
    logic [4:1] a;
    logic [7:0] d, q;

    sram_seq seq (.clk4, .rst_n, .cs, .we, .addr, .din, .q, .pre_n, .wl_en, .rd, .sae, .wr_en,
                  .col_sel, .a, .d, .dout, .ready, .valid);

    // ARRAY
    // A word is its row a and its column, col_sel[1] for odd addresses. A write needs the wordline
    // and the write driver on together, and with both columns selected it writes both.
    logic [7:0] memory [32];
    logic [4:0] word;

    assign word = {a, col_sel[1]};

    always @(wl_en or wr_en) if (wl_en && wr_en) begin
        if (col_sel[0]) memory[{a, 1'b0}] <= d;
        if (col_sel[1]) memory[{a, 1'b1}] <= d;
    end

    // READ PATH
    // sae rises with wl_en at E0 and only opens the sense gates. The wordline is at VDD/2 t_line +
    // row after E0, and done rises detect later, once the replica has tripped and the row has
    // closed. The tails fire t_sae after the later of done and sae at the gates, on the split that
    // the closed bitlines have shared with the data lines. The latch then sets q in t_latch plus
    // tau_latch times the log of vdd over the split. A split under six offset sigmas gives x, and
    // so does a q that would come after the capture edge E3.
    real t_e0, wordline_up, done_at, gates_open, tail_at, split_mv, q_at;
    real access_ns = 0.0;

    initial q = '1;

    always @(posedge sae) begin
        // wl_en, rd, pre_n, a and col_sel change at the same edge, so the read waits for them.
        #0;
        t_e0 = $realtime;

        // No split without a read wordline, and none with both or no columns selected.
        if (!wl_en || !rd || !pre_n || col_sel[0] == col_sel[1]) begin
            q <= 'x;
        end else if (!timed) begin
            q <= memory[word];
        end else begin
            wordline_up = t_e0 + t_line + row[code];
            done_at = wordline_up + detect[code];
            gates_open = t_e0 + t_line + t_open;
            tail_at = ((done_at > gates_open) ? done_at : gates_open) + t_sae;
            split_mv = split[code];
            if (split_mv > 1.0e3 * vdd) split_mv = 1.0e3 * vdd;
            if (split_mv <= 0.0) split_mv = 1.0e-3;
            q_at = tail_at + t_latch + tau_latch * $ln(1.0e3 * vdd / split_mv);
            access_ns = q_at - t_e0;
            // A q that misses E3 goes x at once, so that the capture takes x and not the idle q.
            if (access_ns > 3.0 * T_CLOCK)
                q <= 'x;
            else if (split_mv < 6.0 * sigma_offset)
                q <= #(q_at - $realtime) 'x;
            else
                q <= #(q_at - $realtime) memory[word];
        end
    end

    always @(negedge sae) q <= #(t_line + t_open + t_sae + t_latch) '1;

endmodule
