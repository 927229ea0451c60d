module rx_gearbox (
    input  logic        clk_word,
    input  logic        rst_n,
    input  logic [7:0]  dout,
    input  logic [7:0]  eout,
    output logic        clk_core,
    output logic [15:0] data_word,
    output logic [15:0] error_word
);

    logic        phase;
    logic [7:0]  held_data;
    logic [7:0]  held_error;
    logic [15:0] pair_data;
    logic [15:0] pair_error;

    // The phase follows clk_core in a flop of its own, so that the clock net is never used as data.
    always_ff @(posedge clk_word or negedge rst_n) begin
        if (!rst_n) begin
            clk_core <= 1'b0;
            phase    <= 1'b0;
        end else begin
            clk_core <= ~clk_core;
            phase    <= ~phase;
        end
    end

    // The pair is loaded on the clk_word edge that takes clk_core low, so it is stable for a
    // whole clk_word period either side of the next rising edge of clk_core.
    always_ff @(posedge clk_word or negedge rst_n) begin
        if (!rst_n) begin
            held_data  <= '0;
            held_error <= '0;
            pair_data  <= '0;
            pair_error <= '0;
        end else begin
            held_data  <= dout;
            held_error <= eout;
            if (phase) begin
                pair_data  <= {dout, held_data};
                pair_error <= {eout, held_error};
            end
        end
    end

    always_ff @(posedge clk_core or negedge rst_n) begin
        if (!rst_n) begin
            data_word  <= '0;
            error_word <= '0;
        end else begin
            data_word  <= pair_data;
            error_word <= pair_error;
        end
    end

endmodule
