module rx_prbs_check (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        enable,
    input  logic        restart,
    input  logic        order31,
    input  logic        counter_clear,
    input  logic        counter_hold,
    input  logic [15:0] word,
    output logic        lock,
    output logic [15:0] error_count,
    output logic [31:0] bit_count
);

    localparam int LOCK_BITS = 64;

    logic [30:0] history;
    logic [1:0]  primed;
    logic [6:0]  clean;
    logic        counting;

    logic [46:0] stream;
    logic [15:0] error_bits;
    logic [15:0] errors;
    logic [4:0]  error_total;
    logic [16:0] error_sum;
    logic [6:0]  clean_next;
    logic        judged;
    logic        checked;

    assign stream = {word, history};
    assign judged = primed == 2'd2;

    // prediction and zero runs
    // Each bit is predicted from the received bits before it. A bit that closes a run of zeros
    // as long as the register is also an error, because a dead lane would otherwise predict
    // itself perfectly.
    always_comb begin
        for (int i = 0; i < 16; i++) begin
            logic predicted;
            logic zero_run;
            if (order31) begin
                predicted = stream[i] ^ stream[i + 3];
                zero_run  = ~|stream[i + 1 +: 31];
            end else begin
                predicted = stream[i + 24] ^ stream[i + 25];
                zero_run  = ~|stream[i + 25 +: 7];
            end
            error_bits[i] = judged & ((stream[i + 31] ^ predicted) | zero_run);
        end
    end

    always_comb begin
        error_total = '0;
        for (int i = 0; i < 16; i++) error_total = error_total + 5'(errors[i]);
    end

    assign error_sum = {1'b0, error_count} + 17'(error_total);

    // clean bits since the last error
    always_comb begin
        if (errors == '0) begin
            clean_next = (clean > 7'(LOCK_BITS - 16)) ? 7'(LOCK_BITS) : clean + 7'd16;
        end else begin
            clean_next = '0;
            for (int i = 0; i < 16; i++)
                if (errors[i]) clean_next = 7'(15 - i);
        end
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            history <= '0;
            primed  <= '0;
            errors  <= '0;
            checked <= 1'b0;
            clean   <= '0;
            lock    <= 1'b0;
        end else if (restart) begin
            history <= '0;
            primed  <= '0;
            errors  <= '0;
            checked <= 1'b0;
            clean   <= '0;
            lock    <= 1'b0;
        end else if (enable) begin
            history <= stream[46:16];
            if (!judged) primed <= primed + 2'd1;
            errors  <= error_bits;
            checked <= judged;
            if (checked) begin
                clean <= clean_next;
                lock  <= clean_next >= 7'(LOCK_BITS);
            end
        end
    end

    // counters, from the first lock after a clear
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            counting    <= 1'b0;
            error_count <= '0;
            bit_count   <= '0;
        end else if (counter_clear) begin
            counting    <= lock;
            error_count <= '0;
            bit_count   <= '0;
        end else if (enable && !restart) begin
            if (lock) counting <= 1'b1;
            if ((counting || lock) && !counter_hold) begin
                error_count <= error_sum[16] ? 16'hffff : error_sum[15:0];
                bit_count   <= (bit_count > 32'hffff_ffef) ? 32'hffff_ffff : bit_count + 32'd16;
            end
        end
    end

endmodule
