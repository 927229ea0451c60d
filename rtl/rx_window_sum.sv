module rx_window_sum (
    input  logic              clk,
    input  logic              rst_n,
    input  logic              add,
    input  logic              fresh,
    input  logic [15:0]       threshold,
    input  logic signed [5:0] value,
    output logic              above,
    output logic [17:0]       sum
);

    // The sum starts at -(threshold + 1), which is the complement of the threshold, so that the
    // sum has passed the threshold exactly when it is not negative. It is kept as five low bits
    // and an up and down counter above them, and both neighbours of the counter are formed from
    // flops, so that no cycle carries across the whole width.
    logic [4:0]         low;
    logic signed [12:0] high;
    logic [4:0]         start_low;
    logic signed [12:0] start_high;
    logic [4:0]         base_low;
    logic signed [6:0]  total;
    logic signed [12:0] high_up;
    logic signed [12:0] high_down;
    logic signed [12:0] start_up;
    logic signed [12:0] start_down;

    assign base_low   = fresh ? start_low : low;
    assign total      = $signed({2'b00, base_low}) + 7'(value);
    assign high_up    = high + 13'sd1;
    assign high_down  = high - 13'sd1;
    assign start_up   = start_high + 13'sd1;
    assign start_down = start_high - 13'sd1;
    assign above      = !high[12];
    assign sum        = {high, low};

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            low        <= '0;
            high       <= '0;
            start_low  <= '0;
            start_high <= '0;
        end else begin
            start_low  <= ~threshold[4:0];
            start_high <= {2'b11, ~threshold[15:5]};
            if (add) begin
                low <= total[4:0];
                if (fresh) begin
                    if (total[6])      high <= start_down;
                    else if (total[5]) high <= start_up;
                    else               high <= start_high;
                end else begin
                    if (total[6])      high <= high_down;
                    else if (total[5]) high <= high_up;
                    else               high <= high;
                end
            end
        end
    end

endmodule
