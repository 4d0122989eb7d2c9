// ROTAC converter outputs, behavioural

`timescale 1ns / 1ps

module rotac_converter (
    input  logic       pd,
    output logic [5:0] d
);

    // Input and timing
    // The ticks and bit delays are odd multiples of a picosecond, so no edge of d ever lands on an
    // edge of the bench's 20 ns clock, where the simulator's event order would decide what a flip-flop sees.
    localparam realtime TICK = 0.7;
    localparam realtime FIRST_TICK = 0.35;
    localparam realtime WAKE = 130.0;
    localparam realtime FIRST_BIT_DELAY = 0.013;
    localparam realtime BIT_DELAY_STEP = 0.118;
    localparam realtime SETTLED = 0.604;

    real         period_ns = 4000.0;
    logic        frozen = 1'b0;
    real         phase = 0.0;
    realtime     awake_at = 0.0;
    logic [5:0]  target = '0;
    logic [5:0]  settled = '0;

    initial d = '0;

    // wake-up timer
    always @(negedge pd) awake_at = $realtime + WAKE;

    function automatic logic [5:0] code_of(real at_phase);
        real level;
        level = (at_phase < 0.5) ? 2.0 * at_phase : 2.0 - 2.0 * at_phase;
        if (level >= 63.5 / 64.0)
            return 6'd63;
        return 6'($rtoi(64.0 * level));
    endfunction

    // move the input and choose the code
    initial begin
        #(FIRST_TICK);
        forever begin
            if (!frozen) begin
                phase = phase + TICK / period_ns;
                if (phase >= 1.0)
                    phase = phase - 1.0;
            end
            if (pd === 1'b1 || (pd === 1'b0 && $realtime < awake_at))
                target = 6'd0;
            else if (pd === 1'b0)
                target = code_of(phase);
            #(TICK);
        end
    end

    // settle each bit after its own delay
    for (genvar k = 0; k < 6; k++) begin : bits
        always @(target) begin
            #(FIRST_BIT_DELAY + k * BIT_DELAY_STEP);
            d[k] = target[k];
        end
    end

    // record the code once all its bits have settled
    // The last bit settles 1 ps earlier, and no clock edge falls in between.
    always @(target) begin
        #(SETTLED);
        settled = target;
    end

endmodule
