module div_counter #(
    parameter int WIDTH = 10
) (
    input  logic             div,
    input  logic             rst_n,
    output logic [WIDTH-1:0] gray
);

    logic [WIDTH-1:0] binary;
    logic [WIDTH-1:0] binary_next;

    assign binary_next = binary + 1'b1;

    // gray is its own flop so that exactly one bit moves per div edge
    always_ff @(posedge div or negedge rst_n) begin
        if (!rst_n) begin
            binary <= '0;
            gray   <= '0;
        end else begin
            binary <= binary_next;
            gray   <= binary_next ^ (binary_next >> 1);
        end
    end

endmodule
