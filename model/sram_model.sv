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
    real t_sae        = 0.0;  // ns, sae at the pin to sae at the sense amplifiers
    real t_latch      = 0.0;  // ns, sense amplifier's sae to q at a split of vdd
    real tau_latch    = 0.0;  // ns, latch regeneration time constant
    real sigma_offset = 0.0;  // mV, sense amplifier offset sigma
    real row [8];             // ns, wl_en at the pin to the selected wordline at 50%, each code
    real pulse [8];           // ns, read pulse, wordline up to wordline down at 50%, each code
    real rate [8];            // mV/ns, cell read current over the line capacitance at each code
    real turn [8];            // ns, wordline up to q falling with sae still low, each code
    bit  timed = 1'b0;

    localparam real T_CLOCK = 5.0;  // ns, clk4 period; dout is captured 3 periods after E0

    initial begin : load
        string  file;
        logic [8*16-1:0] name;  // Icarus compares a packed name, not a string, in a case
        integer handle, count;
        real    value;

        foreach (rate[k]) begin
            row[k] = 0.0;
            pulse[k] = 0.0;
            rate[k] = 1.0e6;
            turn[k] = 1.0e3;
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
                    "pulse0":       pulse[0] = value;
                    "pulse1":       pulse[1] = value;
                    "pulse2":       pulse[2] = value;
                    "pulse3":       pulse[3] = value;
                    "pulse4":       pulse[4] = value;
                    "pulse5":       pulse[5] = value;
                    "pulse6":       pulse[6] = value;
                    "pulse7":       pulse[7] = value;
                    "rate0":        rate[0] = value;
                    "rate1":        rate[1] = value;
                    "rate2":        rate[2] = value;
                    "rate3":        rate[3] = value;
                    "rate4":        rate[4] = value;
                    "rate5":        rate[5] = value;
                    "rate6":        rate[6] = value;
                    "rate7":        rate[7] = value;
                    "turn0":        turn[0] = value;
                    "turn1":        turn[1] = value;
                    "turn2":        turn[2] = value;
                    "turn3":        turn[3] = value;
                    "turn4":        turn[4] = value;
                    "turn5":        turn[5] = value;
                    "turn6":        turn[6] = value;
                    "turn7":        turn[7] = value;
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
    real        raised_at = -1.0, precharged_at = 0.0;

    assign word = {a, col_sel[1]};

    always @(wl_en or wr_en) if (wl_en && wr_en) begin
        if (col_sel[0]) memory[{a, 1'b0}] <= d;
        if (col_sel[1]) memory[{a, 1'b1}] <= d;
    end

    always @(posedge wl_en) raised_at = $realtime;
    always @(negedge pre_n) precharged_at = $realtime;

    // READ PATH
    // The wordline is up from t_line + row after E0 for the pulse, and the lines split at the cell
    // current over their capacitance while it is up. The latch then resolves in t_latch plus
    // tau_latch times the log of vdd over the split. A line that falls far enough turns q through
    // the isolation pfets before sae, turn after the wordline, so q takes the earlier of the two.
    // A split under six offset sigmas gives x, and so does a read whose q would come after the
    // capture edge E3.
    real t_e0, wordline_up, wordline_down, sae_up, split_mv, latched_at, q_at;
    real access_ns = 0.0;

    always @(posedge clk4) if (ready && cs && rst_n) t_e0 = $realtime;

    initial q = '1;

    always @(posedge sae) begin
        // sae rises at the edge that sets a, col_sel, pre_n and wl_en, so the read waits for them.
        #0;
        // No split without a wordline raised since precharge, or with both or no columns selected.
        if (raised_at <= precharged_at || !pre_n || col_sel[0] == col_sel[1]) begin
            q <= 'x;
        end else if (!timed) begin
            q <= memory[word];
        end else begin
            wordline_up = t_e0 + t_line + row[code];
            wordline_down = wordline_up + pulse[code];
            sae_up = $realtime + t_line + t_sae;
            split_mv = rate[code] * (((sae_up < wordline_down) ? sae_up : wordline_down) - wordline_up);
            if (split_mv > 1.0e3 * vdd) split_mv = 1.0e3 * vdd;
            if (split_mv <= 0.0) split_mv = 1.0e-3;
            latched_at = sae_up + t_latch + tau_latch * $ln(1.0e3 * vdd / split_mv);
            q_at = (wordline_up + turn[code] < latched_at) ? wordline_up + turn[code] : latched_at;
            // The read is decided at sae's edge at the pin, so a turn before it is held to it.
            if (q_at < $realtime) q_at = $realtime;
            access_ns = q_at - t_e0;
            if (split_mv < 6.0 * sigma_offset || access_ns > 3.0 * T_CLOCK)
                q <= #(q_at - $realtime) 'x;
            else
                q <= #(q_at - $realtime) memory[word];
        end
    end

    always @(negedge sae) q <= #(t_line + t_sae + t_latch) '1;

endmodule
