// pawretain SRAM sequencer

module pawretain_seq (
    input  logic        CLK,
    input  logic        RST_N,
    input  logic        CE,
    input  logic        WE,
    input  logic [3:0]  A,
    input  logic [15:0] D,
    output logic [3:0]  AT,
    output logic [3:0]  AC,
    output logic [15:0] DW,
    output logic        SWON,
    output logic        WLEN,
    output logic        PRE_N,
    output logic        WREN,
    output logic        SAE
);

    logic        act;
    logic        wr;
    logic        swon;
    logic        read_pending;
    logic [3:0]  address_true;
    logic [3:0]  address_complement;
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

    // register the access
    // AT and AC come straight from their own registers, and SWON is registered as CE | act
    // rather than formed as act | act_prev. An AND of two registers glitches when they change
    // in opposite directions, which would briefly select a neighbouring row.
    always_ff @(posedge CLK or negedge RST_N) begin
        if (!RST_N) begin
            act                <= 1'b0;
            wr                 <= 1'b0;
            address_true       <= '0;
            address_complement <= '0;
            swon               <= 1'b0;
        end else begin
            act                <= CE;
            wr                 <= CE & WE;
            address_true       <= {4{CE}} & A;
            address_complement <= {4{CE}} & ~A;
            swon               <= CE | act;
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
    // PRE_N = CLK ? read_pending : act is built from kit gates because synthesis would drop the
    // redundant term read_pending & act, which holds PRE_N high while CLK rises between a read
    // and the next access.
    sg13g2_inv_1 precharge_clock_inv (.Y(clock_n), .A(CLK));
    sg13g2_nand2_1 precharge_read_nand (.Y(precharge_read_n), .A(CLK), .B(read_pending));
    sg13g2_nand2_1 precharge_access_nand (.Y(precharge_access_n), .A(clock_n), .B(act));
    sg13g2_nand2_1 precharge_hold_nand (.Y(precharge_hold_n), .A(read_pending), .B(act));
    sg13g2_nand3_1 precharge_or (.Y(precharge_n), .A(precharge_read_n), .B(precharge_access_n),
                                 .C(precharge_hold_n));

    // drive the row and column controls
    // Each level gated by CLK changes only at the edge that shuts its gate, so WLEN, WREN and SAE
    // cannot glitch.
    sg13g2_buf_4 swon_buffer (.X(SWON), .A(swon));
    sg13g2_buf_4 wlen_buffer (.X(WLEN), .A(act & ~CLK));
    sg13g2_buf_4 wren_buffer (.X(WREN), .A(wr & ~CLK));
    sg13g2_buf_4 sae_buffer (.X(SAE), .A(read_pending & CLK));
    sg13g2_buf_4 precharge_buffer (.X(PRE_N), .A(precharge_n));

    // drive the address
    for (genvar bit_index = 0; bit_index < 4; bit_index++) begin : address
        sg13g2_buf_2 true_buffer (.X(AT[bit_index]), .A(address_true[bit_index]));
        sg13g2_buf_2 complement_buffer (.X(AC[bit_index]), .A(address_complement[bit_index]));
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
