// Test-mode key receiver of the brown-out detector, clocked by the tester on TCLK.
module baotrip_testctl #(
    parameter logic [15:0] KEY = 16'hB36D  // MSB is 1, against the register's reset value
) (
    input  logic tclk,
    input  logic test,
    input  logic rst_n,   // detector reset or VCCD absent, asynchronous
    output logic test_mode
);

    logic [15:0] shift;
    logic [15:0] shift_next;

    assign shift_next = {shift[14:0], test};

    // KEY SHIFT REGISTER
    always_ff @(posedge tclk or negedge rst_n) begin
        if (!rst_n) begin
            shift     <= '0;
            test_mode <= 1'b0;
        end else begin
            shift     <= shift_next;
            test_mode <= (shift_next == KEY);
        end
    end

endmodule
