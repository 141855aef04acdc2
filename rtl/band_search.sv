module band_search #(
    parameter int WIDTH     = 10,
    parameter int TARGET    = 64,
    parameter int TOLERANCE = 9
) (
    input  logic             clk,
    input  logic             rst_n,
    input  logic             sample,
    input  logic [1:0]       band,
    input  logic [WIDTH-1:0] count,
    output logic [1:0]       best_band,
    output logic             out_of_range
);

    logic [WIDTH-1:0] distance;
    logic [WIDTH-1:0] best_distance;

    assign distance = (count >= WIDTH'(TARGET)) ? count - WIDTH'(TARGET) : WIDTH'(TARGET) - count;
    assign out_of_range = best_distance > WIDTH'(TOLERANCE);

    // band 0 is always taken first, later bands only when strictly nearer
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            best_band     <= '0;
            best_distance <= '0;
        end else if (sample && (band == 2'd0 || distance < best_distance)) begin
            best_band     <= band;
            best_distance <= distance;
        end
    end

endmodule
