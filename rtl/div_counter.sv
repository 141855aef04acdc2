module div_counter #(
    parameter int WIDTH = 10,
    parameter int GROUP = 4
) (
    input  logic             div,
    input  logic             rst_n,
    output logic [WIDTH-1:0] gray
);

    localparam int GROUPS = (WIDTH + GROUP - 1) / GROUP;

    logic [WIDTH-1:0] binary;
    logic [WIDTH-1:0] binary_next;

    // The increment is cut into groups of GROUP bits so that it closes at the
    // ring's fastest point. Each upper group steps on a flop that is set when
    // every bit below the group turns to one, so no carry ripples through.
    for (genvar g = 0; g < GROUPS; g++) begin : group
        localparam int LOW  = g * GROUP;
        localparam int HIGH = (LOW + GROUP < WIDTH ? LOW + GROUP : WIDTH) - 1;

        if (g == 0) begin : first
            assign binary_next[HIGH:LOW] = binary[HIGH:LOW] + 1'b1;
        end else begin : upper
            logic carry;

            always_ff @(posedge div or negedge rst_n) begin
                if (!rst_n) carry <= 1'b0;
                else        carry <= binary[LOW-1:0] == {{(LOW - 1){1'b1}}, 1'b0};
            end

            assign binary_next[HIGH:LOW] = binary[HIGH:LOW] + (HIGH - LOW + 1)'(carry);
        end
    end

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
