// pawretain SRAM sequencer

module pawretain_seq (
    input  logic        CLK,
    input  logic        RST_N,
    input  logic        CE,
    input  logic        WE,
    input  logic [3:0]  A,
    input  logic [15:0] D,
    input  logic        WLOFF,
    output logic [3:0]  PA,
    output logic [3:0]  PB,
    output logic [3:0]  NA,
    output logic [3:0]  NB,
    output logic [15:0] DW,
    output logic        WLEN,
    output logic        PRE_N,
    output logic        WREN,
    output logic        SAE
);

    logic        act;
    logic        wr;
    logic        read_pending;
    logic [3:0]  low_lines;
    logic [3:0]  high_lines;
    logic [15:0] d;
    logic [15:0] write_data;

    logic        data_enable;
    logic        data_clock;
    logic        clock_n;
    logic        precharge_read_n;
    logic        precharge_access_n;
    logic        precharge_hold_n;
    logic        precharge_n;
    logic        write_n;
    logic        data_open;

    // register the access, predecoded
    // Each predecoded line comes straight from its own register, because a decode after the
    // registers glitches when two of them change in opposite directions, which would briefly
    // select a neighbouring row. A CE-low edge clears every line, so the last row is deselected
    // and its select rails go off at that edge.
    always_ff @(posedge CLK or negedge RST_N) begin
        if (!RST_N) begin
            act        <= 1'b0;
            wr         <= 1'b0;
            low_lines  <= '0;
            high_lines <= '0;
        end else begin
            act        <= CE;
            wr         <= CE & WE;
            low_lines  <= {4{CE}} & (4'b0001 << A[1:0]);
            high_lines <= {4{CE}} & (4'b0001 << A[3:2]);
        end
    end

    // gate the data register clock
    // The enable latch is open only while CLK is low, so the AND with CLK cannot glitch.
    sg13g2_dllrq_1 data_enable_latch (.Q(data_enable), .D(CE & WE), .GATE_N(CLK), .RESET_B(RST_N));
    sg13g2_and2_2 data_clock_gate (.X(data_clock), .A(CLK), .B(data_enable));

    // register the write data
    always_ff @(posedge data_clock or negedge RST_N) begin
        if (!RST_N)
            d <= '0;
        else
            d <= D;
    end

    // track a read across CLK fall
    always_ff @(negedge CLK or negedge RST_N) begin
        if (!RST_N)
            read_pending <= 1'b0;
        else
            read_pending <= act & ~wr;
    end

    // mux the precharge control
    // PRE_N = (CLK ? read_pending : act) | ~WLOFF is built from kit gates because synthesis
    // would drop the redundant term read_pending & act, which holds PRE_N high while CLK rises
    // between a read and the next access. WLOFF comes from the replica word line, so precharge
    // returns only once the last word line has closed.
    sg13g2_inv_1 precharge_clock_inv (.Y(clock_n), .A(CLK));
    sg13g2_nand2_1 precharge_read_nand (.Y(precharge_read_n), .A(CLK), .B(read_pending));
    sg13g2_nand2_1 precharge_access_nand (.Y(precharge_access_n), .A(clock_n), .B(act));
    sg13g2_nand2_1 precharge_hold_nand (.Y(precharge_hold_n), .A(read_pending), .B(act));
    sg13g2_nand4_1 precharge_or (.Y(precharge_n), .A(precharge_read_n), .B(precharge_access_n),
                                 .C(precharge_hold_n), .D(WLOFF));

    // drive the row and column controls
    // Each level gated by CLK changes only at the edge that shuts its gate, so WLEN, WREN and SAE
    // cannot glitch. SAE also waits for WLOFF, so the sense amplifiers fire on bitlines that the
    // closed word line has left floating.
    sg13g2_buf_4 wlen_buffer (.X(WLEN), .A(act & ~CLK));
    sg13g2_buf_4 wren_buffer (.X(WREN), .A(wr & ~CLK));
    sg13g2_buf_4 sae_buffer (.X(SAE), .A(read_pending & CLK & WLOFF));
    sg13g2_buf_4 precharge_buffer (.X(PRE_N), .A(precharge_n));

    // drive the predecoded lines and their complements
    for (genvar line = 0; line < 4; line++) begin : address
        sg13g2_buf_2 low_buffer (.X(PA[line]), .A(low_lines[line]));
        sg13g2_buf_2 high_buffer (.X(PB[line]), .A(high_lines[line]));
        sg13g2_inv_2 low_complement (.Y(NA[line]), .A(low_lines[line]));
        sg13g2_inv_2 high_complement (.Y(NB[line]), .A(high_lines[line]));
    end

    // hold the write data
    // The latch opens only while the buffered WREN and WLEN are both low, so DW cannot
    // change under a write that is still open when the data registers load the next word.
    // It also stays shut outside write cycles, because d changes only on writes and every
    // opening costs clock power in 16 latches.
    sg13g2_inv_1 write_inv (.Y(write_n), .A(wr));
    sg13g2_nor3_2 data_open_gate (.Y(data_open), .A(WREN), .B(WLEN), .C(write_n));

    for (genvar bit_index = 0; bit_index < 16; bit_index++) begin : data
        sg13g2_dlhrq_1 write_latch (.Q(write_data[bit_index]), .D(d[bit_index]), .GATE(data_open),
                                    .RESET_B(RST_N));
        sg13g2_buf_2 write_buffer (.X(DW[bit_index]), .A(write_data[bit_index]));
    end

endmodule
