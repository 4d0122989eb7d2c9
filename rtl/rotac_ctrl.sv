// ROTAC control logic

module rotac_ctrl (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       trim_we,
    input  logic [3:0] trim_d,
    input  logic       pd_req,
    input  logic       capture,
    input  logic [5:0] d,
    output logic [3:0] trim,
    output logic       pd,
    output logic [5:0] code_q,
    output logic       ready
);

    localparam logic [3:0] TRIM_RESET = 4'd8;
    localparam logic [5:0] WAKE_LAST = 6'd63;

    logic [5:0] wake_count;
    logic [5:0] d_meta, d_sync, d_last;
    logic       pending;
    logic       stable, request;

    // trim register
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n)
            trim <= TRIM_RESET;
        else if (trim_we)
            trim <= trim_d;

    // power-down and wake-up count
    // ready clears on the same edge that sets pd, so it never outlives the powered state.
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            pd <= 1'b1;
            wake_count <= '0;
            ready <= 1'b0;
        end else begin
            pd <= pd_req;
            if (pd_req || pd) begin
                wake_count <= '0;
                ready <= 1'b0;
            end else if (!ready) begin
                wake_count <= wake_count + 6'd1;
                ready <= (wake_count == WAKE_LAST);
            end
        end

    // synchronise the converter code
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            d_meta <= '0;
            d_sync <= '0;
            d_last <= '0;
        end else begin
            d_meta <= d;
            d_sync <= d_meta;
            d_last <= d_sync;
        end

    // capture a code that two samples agree on
    // The bits of d settle a little apart, so one sample can mix two codes. A capture waits for two
    // successive samples that agree, which can only be a code that the converter showed.
    assign stable = (d_sync == d_last);
    assign request = capture || pending;

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            code_q <= '0;
            pending <= 1'b0;
        end else begin
            pending <= request && !stable;
            if (request && stable)
                code_q <= d_sync;
        end

endmodule
