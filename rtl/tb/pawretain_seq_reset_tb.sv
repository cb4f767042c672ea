// pawretain sequencer reset test

`timescale 1ns/1ps

module pawretain_seq_reset_tb;

    logic        CLK;
    logic        RST_N;
    logic        CE;
    logic        WE;
    logic [3:0]  A;
    logic [15:0] D;

    `include "pawretain_seq_harness.svh"

    logic [OUTPUT_BITS-1:0] ever_unknown = '0;

    // record the unknown output bits of one sample
    task automatic sample(input string label);
        logic [OUTPUT_BITS-1:0] unknown;
        for (int index = 0; index < OUTPUT_BITS; index++)
            unknown[index] = $isunknown(outputs[index]);
        ever_unknown = ever_unknown | unknown;
        $display("%0.2f ns, %s: %0d unknown output bits (PA %b PB %b NA %b NB %b DW %h WLEN %b PRE_N %b WREN %b SAE %b)",
                 $realtime, label, $countones(unknown), PA, PB, NA, NB, DW, WLEN, PRE_N, WREN, SAE);
    endtask

    // run one clock cycle, sampling each phase in its middle
    task automatic cycle(input string label);
        #2.5 CLK = 1'b1;
        #2.5 sample({label, ", high phase"});
        #2.5 CLK = 1'b0;
        #2.5 sample({label, ", low phase"});
    endtask

    // Inputs that must be known after reset: CLK must toggle between known levels, and CE must be
    // known at every CLK rise, low until the first access. WE, A and D may stay unknown while CE
    // is low, because the input registers and the data-clock enable gate them with CE. An access
    // then needs WE and A, and a write needs D. RST_N is released in the low phase of CLK, half a
    // cycle before the first rise.
    initial begin
        CLK = 1'bx;
        RST_N = 1'bx;
        CE = 1'bx;
        WE = 1'bx;
        A = 'x;
        D = 'x;

        // assert reset with every other input unknown
        #1.0 RST_N = 1'b0;
        #9.0 sample("reset held, every other input unknown");
        #10.0 sample("reset held for 20 ns");

        // start the clock and hold CE low
        #1.25 CLK = 1'b0;
        CE = 1'b0;
        #1.25 sample("reset held, CLK low, CE low");
        #1.25 RST_N = 1'b1;
        #1.25 sample("reset released");
        for (int index = 1; index <= 3; index++)
            cycle($sformatf("idle cycle %0d, WE, A and D unknown", index));

        // write and read one word, then idle again
        CE = 1'b1;
        WE = 1'b1;
        A = 4'd5;
        D = 16'h3C5A;
        cycle("write");
        WE = 1'b0;
        D = 'x;
        cycle("read");
        CE = 1'b0;
        WE = 1'bx;
        A = 'x;
        for (int index = 1; index <= 2; index++)
            cycle($sformatf("idle cycle %0d after the access", index));

        for (int index = 0; index < OUTPUT_BITS; index++)
            if (ever_unknown[index])
                $display("%s was unknown after reset", output_name(index));
        $display("unknown_outputs = %0d", $countones(ever_unknown));
        $finish;
    end

endmodule
