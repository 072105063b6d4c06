// Gibrot phase decoder

module decoder (
    input  logic       clk,
    input  logic       rst_n,
    input  logic [3:0] phase,
    input  logic       strobe,
    input  logic       load,
    input  logic       sdi,
    output logic       sdo,
    output logic [4:0] ic,
    output logic [4:0] qc,
    output logic       ineg,
    output logic       qneg,
    output logic [2:0] vi,
    output logic [2:0] vq
);

    localparam int STATES = 16;
    localparam int ROW_BITS = 12;
    localparam int TABLE_BITS = STATES * ROW_BITS + 6;

    // Uncalibrated table in the order it is sent, varactor codes last
    localparam logic [TABLE_BITS-1:0] RESET_TABLE = {
        12'b00_11110_00110,
        12'b00_11010_10001,
        12'b00_10001_11010,
        12'b00_00110_11110,
        12'b10_00110_11110,
        12'b10_10001_11010,
        12'b10_11010_10001,
        12'b10_11110_00110,
        12'b11_11110_00110,
        12'b11_11010_10001,
        12'b11_10001_11010,
        12'b11_00110_11110,
        12'b01_00110_11110,
        12'b01_10001_11010,
        12'b01_11010_10001,
        12'b01_11110_00110,
        3'd4, 3'd4
    };

    logic [TABLE_BITS-1:0] table_bits;
    logic [3:0] state;
    logic [ROW_BITS-1:0] row;
    logic [ROW_BITS-1:0] rows [STATES];

    // Shift the table, first bit towards sdo
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n)
            table_bits <= RESET_TABLE;
        else if (load)
            table_bits <= {table_bits[TABLE_BITS-2:0], sdi};

    assign sdo = table_bits[TABLE_BITS-1];

    // Register the phase command
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n)
            state <= '0;
        else if (strobe && !load)
            state <= phase;

    // Select the addressed row
    for (genvar k = 0; k < STATES; k++)
        assign rows[k] = table_bits[TABLE_BITS-1 - ROW_BITS*k -: ROW_BITS];

    assign row = rows[state];

    // Register the outputs, held during a load
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            {ineg, qneg, ic, qc} <= RESET_TABLE[TABLE_BITS-1 -: ROW_BITS];
            vi <= RESET_TABLE[5:3];
            vq <= RESET_TABLE[2:0];
        end else if (!load) begin
            {ineg, qneg, ic, qc} <= row;
            vi <= table_bits[5:3];
            vq <= table_bits[2:0];
        end

endmodule
