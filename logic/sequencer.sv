`timescale 1ns/1ns

module sequencer (
    input  logic        clk,
    input  logic        en,
    input  logic        st,
    input  logic        rst_n,
    input  logic        y,
    output logic        rst,
    output logic        chop,
    // force is a reserved word, so the pin is named force only in the netlists
    output logic        dac_force,
    output logic [19:0] dout,
    output logic        drdy
);

    // The synchroniser spends the first two wake-up cycles, so the count
    // stops two short of the wake-up length.
    localparam int WAKE_CYCLES = 20;
    localparam int SYNC_STAGES = 2;
    localparam logic [9:0] WAKE_LAST = 10'(WAKE_CYCLES - SYNC_STAGES);
    localparam logic [9:0] LAST_FULL = 10'd511;
    localparam logic [9:0] LAST_SHORT = 10'd31;

    typedef enum logic [1:0] {WAKE, HALF_A, HALF_B} phase_t;

    // enable synchroniser
    logic       clear_n;
    logic [1:0] enable_sync;
    logic       run_n;

    assign clear_n = rst_n & en;

    always_ff @(negedge clk or negedge clear_n) begin
        if (!clear_n)
            enable_sync <= 2'b00;
        else
            enable_sync <= {enable_sync[0], 1'b1};
    end

    assign run_n = enable_sync[1];

    // comparator decision, taken mid-cycle
    logic decision;

    always_ff @(posedge clk or negedge run_n) begin
        if (!run_n)
            decision <= 1'b0;
        else
            decision <= y;
    end

    // cycle state
    phase_t             phase;
    logic [9:0]         count;
    logic               short_mode;
    logic signed [10:0] sum_first;
    logic signed [19:0] sum_second;
    logic signed [19:0] result_a;

    logic               half_end;
    logic signed [10:0] step;
    logic signed [10:0] sum_first_next;
    logic signed [19:0] sum_second_next;
    logic signed [19:0] result;

    // cascade of integrators
    // Cycle 0 counts as +1 whatever the comparator said, because its decision
    // belongs to the previous half.
    assign half_end        = (count == (short_mode ? LAST_SHORT : LAST_FULL));
    assign step            = (count == 10'd0 || decision) ? 11'sd1 : -11'sd1;
    assign sum_first_next  = sum_first + step;
    assign sum_second_next = sum_second + 20'(sum_first_next);
    assign result          = sum_second_next + 20'(sum_first_next);

    always_ff @(negedge clk or negedge run_n) begin
        if (!run_n) begin
            phase      <= WAKE;
            count      <= 10'd0;
            short_mode <= 1'b0;
            sum_first  <= '0;
            sum_second <= '0;
            result_a   <= '0;
            rst        <= 1'b1;
            chop       <= 1'b0;
            dout       <= '0;
            drdy       <= 1'b0;
        end else begin
            drdy <= 1'b0;

            case (phase)
                WAKE: begin
                    if (count == WAKE_LAST) begin
                        phase      <= HALF_A;
                        count      <= 10'd0;
                        short_mode <= st;
                    end else begin
                        count <= count + 10'd1;
                    end
                end

                HALF_A, HALF_B: begin
                    if (half_end) begin
                        count      <= 10'd0;
                        sum_first  <= '0;
                        sum_second <= '0;
                        rst        <= 1'b1;
                        if (phase == HALF_A) begin
                            phase    <= HALF_B;
                            chop     <= 1'b1;
                            result_a <= result;
                        end else begin
                            phase      <= HALF_A;
                            chop       <= 1'b0;
                            short_mode <= st;
                            dout       <= result_a - result;
                            drdy       <= 1'b1;
                        end
                    end else begin
                        count      <= count + 10'd1;
                        sum_first  <= sum_first_next;
                        sum_second <= sum_second_next;
                        rst        <= 1'b0;
                    end
                end

                default: phase <= WAKE;
            endcase
        end
    end

    // dac force, high through the wake-up and cycle 0 of each half
    // The comparator gates its selects with p2d, which stays high for up to 20 ns after the
    // falling edge, so force moves on the rising edge, at least 30 ns before p2d rises.
    always_ff @(posedge clk or negedge run_n) begin
        if (!run_n)
            dac_force <= 1'b1;
        else
            dac_force <= (phase == WAKE) || (count == 10'd0);
    end

endmodule
