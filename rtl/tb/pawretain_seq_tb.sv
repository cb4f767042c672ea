// pawretain sequencer testbench

`timescale 1ns/1ps

module pawretain_seq_tb;

    localparam int ROWS = 16;
    localparam int MAX_CYCLES = 1024;
    localparam int PRINTED_FAILURES = 40;

    // Time advances in quarter-nanosecond ticks, 20 to a 10 ns cycle. Outputs are sampled on odd
    // ticks, so a sample never falls on an edge or on an input change.
    localparam real TICK_NS = 0.25;
    localparam int PHASE_TICKS = 20;
    localparam int RESET_ASSERT_TICK = 4;
    localparam int RESET_RELEASE_TICK = 28;
    localparam int INPUT_HOLD_TICKS = 2;
    localparam int INPUT_LEAD_TICKS = 8;
    localparam int STOP_TICKS = 800;

    typedef enum logic [1:0] {IDLE, READ, WRITE} kind_t;

    logic        CLK = 1'b0;
    logic        RST_N = 1'b1;
    logic        CE = 1'b0;
    logic        WE = 1'b0;
    logic [3:0]  A = '0;
    logic [15:0] D = '0;

    wire [15:0] Q;

    `include "pawretain_seq_harness.svh"

    pawretain_macro_model macro (
        .PA(PA), .PB(PB), .DW(DW), .WLEN(WLEN), .WLOFF(WLOFF), .PRE_N(PRE_N), .WREN(WREN),
        .SAE(SAE), .Q(Q)
    );

    // operation list
    kind_t       kind [MAX_CYCLES];
    logic [3:0]  address [MAX_CYCLES];
    logic [15:0] data [MAX_CYCLES];
    bit          reset_pulse [MAX_CYCLES];
    bit          clock_stop [MAX_CYCLES];
    string       section [MAX_CYCLES];
    int          count = 0;

    logic [15:0] reference [ROWS];
    logic [15:0] read_value [MAX_CYCLES];
    logic [15:0] expected_q = 'x;
    logic [15:0] held_q = 'x;
    bit          q_unknown = 1'b0;
    bit          held_known = 1'b0;
    logic [15:0] lfsr = 16'hACE1;

    int          failures = 0;
    int          cycle = 0;
    bit          high_phase = 1'b0;
    bit          reset_seen = 1'b0;
    bit          armed = 1'b0;
    realtime     clock_rise_time = -1.0;
    realtime     clock_fall_time = -1.0;
    realtime     reset_time = -1.0;

    // report a failed check
    task automatic fail(input string message);
        failures++;
        if (failures <= PRINTED_FAILURES)
            $display("FAIL at %0.3f ns, cycle %0d (%s %s phase): %s", $realtime, cycle,
                     kind_name(kind[cycle]), high_phase ? "high" : "low", message);
        else if (failures == PRINTED_FAILURES + 1)
            $display("further failures are counted but not printed");
    endtask

    // step a maximal 16-bit LFSR, so that successive words differ
    function automatic logic [15:0] next_word();
        lfsr = {lfsr[14:0], lfsr[15] ^ lfsr[13] ^ lfsr[12] ^ lfsr[10]};
        return lfsr;
    endfunction

    function automatic logic [3:0] related(input logic [3:0] row, input int relation);
        case (relation)
            0: return row;
            1, 2, 3, 4: return row ^ (4'b0001 << (relation - 1));
            default: return ~row;
        endcase
    endfunction

    task automatic add(input kind_t operation, input logic [3:0] row, input string label = "",
                       input bit with_reset = 1'b0, input bit with_stop = 1'b0);
        if (count == MAX_CYCLES)
            $fatal(1, "operation list longer than %0d cycles", MAX_CYCLES);
        kind[count] = operation;
        address[count] = row;
        data[count] = next_word();
        reset_pulse[count] = with_reset;
        clock_stop[count] = with_stop;
        section[count] = label;
        count++;
    endtask

    function automatic kind_t kind_of(input int index);
        case (index % 3)
            0: return READ;
            1: return WRITE;
            default: return IDLE;
        endcase
    endfunction

    function automatic string kind_name(input kind_t operation);
        case (operation)
            READ: return "read";
            WRITE: return "write";
            default: return "idle";
        endcase
    endfunction

    // build the operation list
    // Each pair is followed by reads of both rows, so a write into the wrong row or a write that
    // did not land shows up in Q.
    task automatic build();
        int serial;
        int relation;
        logic [3:0] base;
        logic [3:0] other;

        serial = 0;
        for (int first = 0; first < 3; first++)
            for (int second = 0; second < 3; second++)
                for (relation = 0; relation < 6; relation++) begin
                    base = 4'((serial * 7 + 3) % ROWS);
                    other = related(base, relation);
                    add(kind_of(first), base, (serial == 0) ? "back-to-back pairs" : "");
                    add(kind_of(second), other);
                    add(READ, other);
                    add(READ, base);
                    serial++;
                end

        // repeat each pair after a reset pulse, with the same row, one flipped bit and all bits
        serial = 0;
        for (int first = 0; first < 3; first++)
            for (int second = 0; second < 3; second++)
                for (int variant = 0; variant < 3; variant++) begin
                    relation = (variant == 0) ? 0 : (variant == 1) ? 1 + serial % 4 : 5;
                    base = 4'((serial * 5 + 1) % ROWS);
                    other = related(base, relation);
                    add(kind_of(serial), ~base, (serial == 0) ? "pairs right after reset" : "");
                    add(IDLE, base, "", 1'b1);
                    add(kind_of(first), base);
                    add(kind_of(second), other);
                    add(READ, other);
                    add(READ, base);
                    serial++;
                end

        // enter standby in one CE-low edge after a write and after a read
        add(WRITE, 4'd9, "standby after a write");
        add(IDLE, 4'd9, "", 1'b0, 1'b1);
        add(READ, 4'd9);
        add(READ, 4'd2, "standby after a read");
        add(IDLE, 4'd13, "", 1'b0, 1'b1);
        add(IDLE, 4'd5);

        for (int row = 0; row < ROWS; row++)
            add(READ, 4'(row), (row == 0) ? "read back every row" : "");
        add(IDLE, 4'd0);
    endtask

    // fill the array and the reference alike
    task automatic preload();
        for (int row = 0; row < ROWS; row++) begin
            reference[row] = next_word();
            macro.memory[row] = reference[row];
        end
    endtask

    function automatic bit is_access(input int index);
        return index >= 0 && kind[index] != IDLE;
    endfunction

    function automatic bit is_read(input int index);
        return index >= 0 && kind[index] == READ;
    endfunction

    task automatic decode_rows(output int selected, output int row_found);
        selected = 0;
        row_found = -1;
        for (int row = 0; row < ROWS; row++) begin
            if ((PA[row % 4] & PB[row / 4]) === 1'b1) begin
                selected++;
                row_found = row;
            end
        end
    endtask

    task automatic expect_bit(input string name, input logic value, input logic wanted);
        if (value !== wanted)
            fail($sformatf("%s is %b, %b expected", name, value, wanted));
    endtask

    // check one sample against the cycle table
    // Expected levels by phase, for cycle n:
    //   high phase, until the replica word line of an access in cycle n-1 has closed: WLEN,
    //     WREN and SAE low, PRE_N high
    //   high phase, after it: WLEN and WREN low; SAE high, and PRE_N high so that the bitlines
    //     still float, exactly when cycle n-1 was a read
    //   low phase: WLEN high for an access, for the whole phase; WREN high for a write; SAE low;
    //     PRE_N high for an access, so precharge is off while the word line is open
    //   both phases: PA and PB select the row of an access and no row otherwise, NA and NB are
    //     their complements, and DW holds the write data while WREN is high
    //   during and after a reset pulse, up to the next rise: WLEN, WREN and SAE low, precharge on
    //     and no row selected
    // One CE-low edge clears every predecoded line, so no row's select rails are on in an idle
    // cycle, the first one after an access included.
    task automatic check_sample();
        int row_found;
        int selected;
        bit access;
        bit closing;

        decode_rows(selected, row_found);
        access = is_access(cycle) && !reset_seen;
        closing = high_phase && $realtime < wloff_rise_time;

        if ($isunknown(outputs))
            fail($sformatf("unknown output bits, PA %b PB %b NA %b NB %b DW %b WLEN %b PRE_N %b WREN %b SAE %b",
                           PA, PB, NA, NB, DW, WLEN, PRE_N, WREN, SAE));
        if (NA !== ~PA || NB !== ~PB)
            fail($sformatf("NA %b NB %b are not the complements of PA %b PB %b", NA, NB, PA, PB));

        if (reset_seen) begin
            expect_bit("WLEN", WLEN, 1'b0);
            expect_bit("WREN", WREN, 1'b0);
            expect_bit("SAE", SAE, 1'b0);
            expect_bit("PRE_N", PRE_N, 1'b0);
        end else if (high_phase) begin
            expect_bit("WLEN", WLEN, 1'b0);
            expect_bit("WREN", WREN, 1'b0);
            expect_bit("SAE", SAE, !closing && is_read(cycle - 1));
            expect_bit("PRE_N", PRE_N, closing || is_read(cycle - 1));
        end else begin
            expect_bit("WLEN", WLEN, access);
            expect_bit("WREN", WREN, access && kind[cycle] == WRITE);
            expect_bit("SAE", SAE, 1'b0);
            expect_bit("PRE_N", PRE_N, access);
            if (access && kind[cycle] == WRITE && DW !== data[cycle])
                fail($sformatf("DW is %h, %h expected", DW, data[cycle]));
        end

        if (access && (selected != 1 || row_found != address[cycle]))
            fail($sformatf("PA %b PB %b select %0d rows, row %0d expected", PA, PB, selected,
                           address[cycle]));
        if (!access && selected != 0)
            fail($sformatf("PA %b PB %b select %0d rows in a cycle without an access", PA, PB,
                           selected));

        // order within the cycle
        if (WLEN === 1'b1 && PRE_N !== 1'b1)
            fail("precharge on while WLEN is high");
        if (SAE === 1'b1 && PRE_N !== 1'b1)
            fail("PRE_N low while SAE is high");
        if (WLOFF !== 1'b1 && PRE_N !== 1'b1)
            fail("precharge on before the replica word line has closed");
        if (WLOFF !== 1'b1 && SAE !== 1'b0)
            fail("SAE high before the replica word line has closed");
        if (WREN === 1'b1 && WLEN !== 1'b1)
            fail("WREN high while WLEN is low");

        // Q keeps the last read's word until SAE fires after the replica word line closes. A
        // reset pulse leaves Q undefined until a read that follows it has completed.
        if (closing && held_known && Q !== held_q)
            fail($sformatf("Q is %h, %h held from the read before expected", Q, held_q));
        if (!closing && !q_unknown && Q !== expected_q)
            fail($sformatf("Q is %h, %h expected", Q, expected_q));
    endtask

    // watch every output edge
    // Allowed edges by signal (r: CLK rise, f: CLK fall, w: the replica word line closing):
    // the predecoded lines and DW change at r; WLEN and WREN rise at f and fall at r; SAE rises
    // at w and falls at f; PRE_N rises at f and falls at w or f. Any output may change when RST_N
    // falls. DW must not change while WREN is high, and no output may change twice in one time
    // step.
    logic [OUTPUT_BITS-1:0] last_value;
    realtime last_change [OUTPUT_BITS];

    // edges allowed for a rise and for a fall, as {at w, at CLK fall, at CLK rise}
    function automatic logic [2:0] allowed_edges(input int index, input logic value);
        case (index)
            0, 2: return value ? 3'b010 : 3'b001;
            1: return value ? 3'b010 : 3'b110;
            3: return value ? 3'b100 : 3'b010;
            default: return 3'b001;
        endcase
    endfunction

    task automatic check_edge(input int index, input logic value);
        realtime now = $realtime;
        logic [2:0] edges = allowed_edges(index, value);
        bit at_rise = now == clock_rise_time && CLK === 1'b1;
        bit at_fall = now == clock_fall_time && CLK === 1'b0;
        bit at_close = now == wloff_rise_time;

        if (armed && now != reset_time) begin
            if (value === last_value[index] || now == last_change[index])
                fail($sformatf("%s pulses within one time step", output_name(index)));
            else if (!((edges[0] && at_rise) || (edges[1] && at_fall) || (edges[2] && at_close)))
                fail($sformatf("%s %s away from its edge", output_name(index),
                               value ? "rises" : "falls"));
            if (index >= FIRST_DW && WREN === 1'b1)
                fail($sformatf("%s changes while WREN is high", output_name(index)));
        end
        last_value[index] = value;
        last_change[index] = now;
    endtask

    for (genvar index = 0; index < OUTPUT_BITS; index++) begin : watch
        always @(outputs[index]) check_edge(index, outputs[index]);
    end

    // apply the inputs of one operation
    // An idle cycle still drives WE, A and D with new values, so the sequencer must gate them
    // with CE.
    task automatic apply(input int index);
        CE = kind[index] != IDLE;
        WE = (kind[index] == IDLE) ? data[index][0] : (kind[index] == WRITE);
        A = address[index];
        D = data[index];
    endtask

    // scramble the inputs after the hold time
    // The inputs carry an operation only around the CLK rise, so nothing else may pass through.
    task automatic scramble();
        logic [15:0] noise;
        noise = next_word();
        CE = noise[0];
        WE = noise[1];
        A = noise[5:2];
        D = next_word();
    endtask

    task automatic tick();
        #(TICK_NS);
    endtask

    // run the list
    initial begin
        int low_ticks;
        int ce_low_edges;

        build();
        preload();
        $display("operation list: %0d cycles", count);

        // reset at the start
        // RST_N starts high and falls at 0.5 ns, because a level set at time zero gives the
        // sequencer's flip-flops no edge to reset on.
        #0.5 RST_N = 1'b0;
        #0.5;
        for (int index = 0; index < OUTPUT_BITS; index++) begin
            last_value[index] = outputs[index];
            last_change[index] = -1.0;
        end
        armed = 1'b1;
        #4.0 RST_N = 1'b1;
        #3.0 apply(0);
        #2.0;

        ce_low_edges = 0;
        for (cycle = 0; cycle < count; cycle++) begin
            if (section[cycle] != "")
                $display("cycle %0d: %s, %0d failures so far", cycle, section[cycle], failures);

            // take the reference access
            held_q = expected_q;
            held_known = !q_unknown;
            if (is_read(cycle - 1)) begin
                expected_q = read_value[cycle - 1];
                q_unknown = 1'b0;
            end
            if (kind[cycle] == READ)
                read_value[cycle] = reference[address[cycle]];
            if (kind[cycle] == WRITE)
                reference[address[cycle]] = data[cycle];

            clock_rise_time = $realtime;
            CLK = 1'b1;
            high_phase = 1'b1;
            reset_seen = 1'b0;
            low_ticks = clock_stop[cycle] ? PHASE_TICKS + STOP_TICKS : PHASE_TICKS;

            for (int step = 1; step <= PHASE_TICKS + low_ticks; step++) begin
                tick();
                if (step == PHASE_TICKS) begin
                    clock_fall_time = $realtime;
                    CLK = 1'b0;
                    high_phase = 1'b0;
                end
                if (reset_pulse[cycle] && step == RESET_ASSERT_TICK) begin
                    reset_time = $realtime;
                    RST_N = 1'b0;
                    reset_seen = 1'b1;
                    q_unknown = 1'b1;
                end
                if (reset_pulse[cycle] && step == RESET_RELEASE_TICK)
                    RST_N = 1'b1;
                if (step == INPUT_HOLD_TICKS)
                    scramble();
                if (step == PHASE_TICKS + low_ticks - INPUT_LEAD_TICKS && cycle + 1 < count)
                    apply(cycle + 1);
                if (step % 2 == 1)
                    check_sample();
                if (step == 1)
                    ce_low_edges = is_access(cycle) ? 0 : ce_low_edges + 1;
            end

            if (clock_stop[cycle]) begin
                $display("clock stopped after CE-low edge %0d, PA %b PB %b", ce_low_edges, PA, PB);
                if (PA !== 4'b0000 || PB !== 4'b0000)
                    fail("a row is still selected with the clock stopped");
            end
        end

        $display("%0d cycles run", count);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
