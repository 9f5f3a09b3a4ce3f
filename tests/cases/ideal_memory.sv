// Ideal memory behind the bench's pins, for checking the pattern checker without transistors.
`timescale 1ns/1ps

module ideal_memory;

    logic [7:0]  q = '0;
    logic [18:0] pins;
    logic [7:0]  mem [32];

`ifdef UNIQUE
    logic [2:0] code;
    int code_changes_in_read = 0;

    sram_bench bench (.q, .code, .pins);

    always @(code) if (pins[16]) code_changes_in_read++;
    final $display("code_changes_in_read = %0d", code_changes_in_read);
`else
    sram_bench bench (.q, .pins);
`endif

    wire       wr_en   = pins[14];
    wire       sae     = pins[15];
    wire [1:0] col_sel = pins[13:12];
    wire [3:0] row     = pins[11:8];
    wire [7:0] d       = pins[7:0];

`ifndef Q_DELAY
`define Q_DELAY 0.5
`endif

    always @(posedge wr_en) #0.5 mem[{row, col_sel[1]}] = d;

    always @(posedge sae) begin
`ifdef SILENT
        #(`Q_DELAY) q = 'x;
`elsif STUCK_BIT3
        #(`Q_DELAY) q = mem[{row, col_sel[1]}] & 8'hf7;
`else
        #(`Q_DELAY) q = mem[{row, col_sel[1]}];
`endif
    end

    always @(negedge sae) #0.5 q = '0;

    initial #2800 $finish;

endmodule
