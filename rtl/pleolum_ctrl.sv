// =============================================================================
// pleolum_ctrl.sv -- wake, reset, count and power-down sequencer
// =============================================================================

`timescale 1ns / 1ns

module pleolum_ctrl #(
    parameter int WARMUP_CYCLES = 32,
    parameter int CODE_BITS     = 12
) (
    input  logic                 clk,
    input  logic                 pd,
    input  logic                 trip,
    output logic                 rst,
    output logic                 pd_a,
    output logic                 done,
    output logic [CODE_BITS-1:0] code
);

    localparam int SYNC_LATENCY = 2;
    localparam int COUNT_BITS   = CODE_BITS + 1;
    localparam logic [CODE_BITS-1:0]  CODE_DARK  = '1;
    localparam logic [COUNT_BITS-1:0] COUNT_DARK = COUNT_BITS'(CODE_DARK) + COUNT_BITS'(SYNC_LATENCY);

    typedef enum logic [1:0] {
        SLEEP   = 2'd0,
        WARMUP  = 2'd1,
        CONVERT = 2'd2,
        FINISH  = 2'd3
    } state_t;

    // ------------------------------------------------------------- PD release
    // PD sets both stages at once and leaves them two edges later, so the
    // sequencer below sees an asynchronous assert and a synchronous release.
    logic pd_meta, pd_sync;

    always_ff @(posedge clk or posedge pd) begin
        if (pd) begin
            pd_meta <= 1'b1;
            pd_sync <= 1'b1;
        end else begin
            pd_meta <= 1'b0;
            pd_sync <= pd_meta;
        end
    end

    // ------------------------------------------------------------- TRIP synchroniser
    // Held clear while the integrator is in reset, so a trip during warm-up
    // never reaches the count.
    logic trip_meta, trip_sync;

    always_ff @(posedge clk or posedge pd_sync) begin
        if (pd_sync) begin
            trip_meta <= 1'b0;
            trip_sync <= 1'b0;
        end else if (rst) begin
            trip_meta <= 1'b0;
            trip_sync <= 1'b0;
        end else begin
            trip_meta <= trip;
            trip_sync <= trip_meta;
        end
    end

    // ------------------------------------------------------------- sequencer
    state_t                  state;
    logic [5:0]              warm_count;
    logic [COUNT_BITS-1:0]   count;

    always_ff @(posedge clk or posedge pd_sync) begin
        if (pd_sync) begin
            state      <= SLEEP;
            warm_count <= '0;
            count      <= '0;
            code       <= '0;
            rst        <= 1'b1;
            pd_a       <= 1'b1;
            done       <= 1'b0;
        end else begin
            case (state)
                SLEEP: begin
                    state <= WARMUP;
                    pd_a  <= 1'b0;
                end

                WARMUP: begin
                    warm_count <= warm_count + 6'd1;
                    if (warm_count == 6'(WARMUP_CYCLES - 1)) begin
                        state <= CONVERT;
                        rst   <= 1'b0;
                    end
                end

                CONVERT: begin
                    count <= count + 1'b1;
                    if (trip_sync || count == COUNT_DARK) begin
                        state <= FINISH;
                        rst   <= 1'b1;
                        pd_a  <= 1'b1;
                        done  <= 1'b1;
                        if (trip_sync)
                            code <= (count > COUNT_BITS'(SYNC_LATENCY))
                                  ? CODE_BITS'(count - COUNT_BITS'(SYNC_LATENCY)) : '0;
                        else
                            code <= CODE_DARK;
                    end
                end

                default: ;
            endcase
        end
    end

endmodule
