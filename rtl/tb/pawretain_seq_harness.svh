// pawretain sequencer under test

localparam int OUTPUT_BITS = 36;

// replica word line: WLOFF falls with WLEN and rises once the word line would be low
localparam real REPLICA_CLOSE_NS = 1.0;
localparam real REPLICA_OPEN_NS = 0.1;

wire [3:0]  PA;
wire [3:0]  PB;
wire [3:0]  NA;
wire [3:0]  NB;
wire [15:0] DW;
wire        WLEN;
wire        PRE_N;
wire        WREN;
wire        SAE;
logic       WLOFF;
realtime    wloff_rise_time = -1.0;

// The rise time is noted when it is scheduled, so a check in the same time step can use it.
always @(WLEN) begin
    if (WLEN === 1'b0) begin
        wloff_rise_time = $realtime + REPLICA_CLOSE_NS;
        WLOFF <= #(REPLICA_CLOSE_NS) 1'b1;
    end else if (WLEN === 1'b1) begin
        WLOFF <= #(REPLICA_OPEN_NS) 1'b0;
    end else begin
        WLOFF <= 1'bx;
    end
end

pawretain_seq dut (
    .CLK(CLK), .RST_N(RST_N), .CE(CE), .WE(WE), .A(A), .D(D), .WLOFF(WLOFF),
    .PA(PA), .PB(PB), .NA(NA), .NB(NB), .DW(DW), .WLEN(WLEN), .PRE_N(PRE_N), .WREN(WREN),
    .SAE(SAE)
);

// gather every output bit, bit 0 first
wire [OUTPUT_BITS-1:0] outputs = {DW, NB, NA, PB, PA, SAE, WREN, PRE_N, WLEN};

localparam int FIRST_LINE = 4;
localparam int FIRST_DW = 20;

function automatic string output_name(input int index);
    case (index)
        0: return "WLEN";
        1: return "PRE_N";
        2: return "WREN";
        3: return "SAE";
        default:
            if (index < FIRST_LINE + 4) return $sformatf("PA%0d", index - FIRST_LINE);
            else if (index < FIRST_LINE + 8) return $sformatf("PB%0d", index - FIRST_LINE - 4);
            else if (index < FIRST_LINE + 12) return $sformatf("NA%0d", index - FIRST_LINE - 8);
            else if (index < FIRST_DW) return $sformatf("NB%0d", index - FIRST_LINE - 12);
            else return $sformatf("DW%0d", index - FIRST_DW);
    endcase
endfunction
