// pawretain macro behavioural model

`timescale 1ns/1ps

module pawretain_macro_model (
    input  logic [3:0]  PA,
    input  logic [3:0]  PB,
    input  logic [15:0] DW,
    input  logic        WLEN,
    input  logic        WLOFF,
    input  logic        PRE_N,
    input  logic        WREN,
    input  logic        SAE,
    output logic [15:0] Q
);

    localparam int ROWS = 16;

    logic [15:0] memory [ROWS];
    logic [15:0] bitline;
    logic [15:0] bitline_bar;

    logic [3:0]  pa;
    logic [3:0]  pb;
    logic [15:0] dw;
    logic        wlen;
    logic        wloff;
    logic [ROWS-1:0] word_line;
    logic        pre_n;
    logic        wren;
    logic        sae;

    // settle the controls
    // The model acts on the last value of each time step, so the order of zero-delay events
    // inside the sequencer does not open a word line against precharge for an instant. The
    // testbench catches zero-width pulses on its own.
    assign #0.001 {pa, pb, dw, wlen, wloff, pre_n, wren, sae} =
        {PA, PB, DW, WLEN, WLOFF, PRE_N, WREN, SAE};

    initial begin
        word_line = '0;
        bitline = '1;
        bitline_bar = '1;
        Q = 'x;
    end

    function automatic logic row_selected(input int row);
        return pa[row % 4] & pb[row / 4];
    endfunction

    // open and close the word lines
    // A row's word line opens with WLEN and its select, and stays open after either falls
    // until the replica word line reports it closed (WLOFF).
    task automatic drive_word_lines();
        for (int row = 0; row < ROWS; row++) begin
            logic opening = wlen & row_selected(row);
            if (opening === 1'b1)
                word_line[row] = 1'b1;
            else if (opening !== 1'b0)
                word_line[row] = 1'bx;
            else if (wloff === 1'b1)
                word_line[row] = 1'b0;
            else if (wloff !== 1'b0 && word_line[row] !== 1'b0)
                word_line[row] = 1'bx;
        end
    endtask

    // drive the columns
    // A write driver against precharge leaves the bitlines undefined.
    task automatic drive_columns();
        if (pre_n === 1'b0) begin
            bitline = (wren === 1'b0) ? '1 : 'x;
            bitline_bar = bitline;
        end else if (pre_n !== 1'b1 || wren === 1'bx || wren === 1'bz) begin
            bitline = 'x;
            bitline_bar = 'x;
        end else if (wren === 1'b1) begin
            bitline = dw;
            bitline_bar = ~dw;
        end
    endtask

    // open the word lines
    // An open row takes the write data, or discharges one bitline of each column on a read.
    // Precharge under an open row leaves no split, and a write against it leaves the row's cells
    // undefined.
    task automatic open_rows();
        logic open;
        for (int row = 0; row < ROWS; row++) begin
            open = word_line[row];
            if (open === 1'b0)
                continue;
            if (open !== 1'b1 || pre_n !== 1'b1) begin
                if (wren !== 1'b0)
                    memory[row] = 'x;
                if (open !== 1'b1 && pre_n === 1'b1) begin
                    bitline = 'x;
                    bitline_bar = 'x;
                end
            end else if (wren === 1'b1) begin
                memory[row] = dw;
            end else if (wren === 1'b0) begin
                bitline = bitline & memory[row];
                bitline_bar = bitline_bar & ~memory[row];
            end else begin
                memory[row] = 'x;
            end
        end
    endtask

    always @(pa, pb, dw, wlen, wloff, pre_n, wren) begin
        drive_word_lines();
        drive_columns();
        open_rows();
    end

    // sense on SAE
    // Each column latches its split, and a column with no split or two discharged lines
    // latches an unknown. The column's own precharge then returns through DONE.
    always @(sae) begin
        if (sae === 1'b1) begin
            for (int column = 0; column < 16; column++)
                case ({bitline[column], bitline_bar[column]})
                    2'b10:   Q[column] = 1'b1;
                    2'b01:   Q[column] = 1'b0;
                    default: Q[column] = 1'bx;
                endcase
            if (wren === 1'b0) begin
                bitline = '1;
                bitline_bar = '1;
            end
            open_rows();
        end else if (sae !== 1'b0) begin
            Q = 'x;
        end
    end

endmodule
