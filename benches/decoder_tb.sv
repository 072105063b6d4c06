// Decoder testbench

`timescale 1ns / 1ps

module decoder_model (
    input  logic         clk,
    input  logic         rst_n,
    input  logic [3:0]   phase,
    input  logic         strobe,
    input  logic         load,
    input  logic         sdi,
    input  logic [0:197] reset_stream,
    output logic         sdo,
    output logic [17:0]  levels
);

    // stream[k] is the k-th bit sent of a whole load
    logic [0:197] stream;
    logic [3:0] state;

    function automatic logic [17:0] decode(input logic [0:197] bits, input logic [3:0] row);
        int base;
        logic [4:0] i_code, q_code;
        logic [2:0] vi, vq;
        base = 12 * row;
        for (int k = 0; k < 5; k++) begin
            i_code[4 - k] = bits[base + 2 + k];
            q_code[4 - k] = bits[base + 7 + k];
        end
        for (int k = 0; k < 3; k++) begin
            vi[2 - k] = bits[192 + k];
            vq[2 - k] = bits[195 + k];
        end
        return {bits[base], bits[base + 1], i_code, q_code, vi, vq};
    endfunction

    always @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            stream <= reset_stream;
            state <= 0;
            levels <= decode(reset_stream, 0);
        end else if (load) begin
            stream <= {stream[1:197], sdi};
        end else begin
            if (strobe)
                state <= phase;
            levels <= decode(stream, state);
        end

    assign sdo = stream[0];

endmodule


module decoder_tb;

    localparam int STATES = 16;
    localparam int TABLE_BITS = 198;
    localparam int MAX_BITS = 2 * TABLE_BITS;

    logic clk = 0;
    logic rst_n = 1;
    logic [3:0] phase = 0;
    logic strobe = 0;
    logic load = 0;
    logic sdi = 0;

    string cases;
    int failures = 0;
    int comparisons = 0;
    int reported = 0;

    logic send [0:MAX_BITS-1];
    logic [17:0] expected_near [0:STATES-1];
    logic [17:0] expected_far [0:STATES-1];
    logic [0:TABLE_BITS-1] reset_stream;

    always #10 clk = ~clk;

    // Chain of two decoders
    logic [4:0] near_ic, near_qc, far_ic, far_qc;
    logic [2:0] near_vi, near_vq, far_vi, far_vq;
    logic near_ineg, near_qneg, far_ineg, far_qneg, near_sdo, far_sdo;

    decoder near (
        .clk, .rst_n, .phase, .strobe, .load, .sdi, .sdo(near_sdo),
        .ic(near_ic), .qc(near_qc), .ineg(near_ineg), .qneg(near_qneg), .vi(near_vi), .vq(near_vq)
    );

    decoder far (
        .clk, .rst_n, .phase, .strobe, .load, .sdi(near_sdo), .sdo(far_sdo),
        .ic(far_ic), .qc(far_qc), .ineg(far_ineg), .qneg(far_qneg), .vi(far_vi), .vq(far_vq)
    );

    wire [17:0] near_levels = {near_ineg, near_qneg, near_ic, near_qc, near_vi, near_vq};
    wire [17:0] far_levels = {far_ineg, far_qneg, far_ic, far_qc, far_vi, far_vq};

    // Reference models, chained between themselves
    logic near_model_sdo, far_model_sdo;
    logic [17:0] near_model_levels, far_model_levels;

    decoder_model near_model (
        .clk, .rst_n, .phase, .strobe, .load, .sdi, .reset_stream,
        .sdo(near_model_sdo), .levels(near_model_levels)
    );

    decoder_model far_model (
        .clk, .rst_n, .phase, .strobe, .load, .sdi(near_model_sdo), .reset_stream,
        .sdo(far_model_sdo), .levels(far_model_levels)
    );

    task automatic mismatch(input string what, input string seen, input string wanted);
        failures++;
        if (reported < 20)
            $display("decoder_tb: at %0d ns %s is %s, expected %s", $time, what, seen, wanted);
        reported++;
    endtask

    // Compare both decoders with their models on every cycle
    always @(negedge clk) begin
        comparisons++;
        if ({near_levels, near_sdo} !== {near_model_levels, near_model_sdo})
            mismatch("near {levels, sdo}",
                     $sformatf("%b", {near_levels, near_sdo}), $sformatf("%b", {near_model_levels, near_model_sdo}));
        if ({far_levels, far_sdo} !== {far_model_levels, far_model_sdo})
            mismatch("far {levels, sdo}",
                     $sformatf("%b", {far_levels, far_sdo}), $sformatf("%b", {far_model_levels, far_model_sdo}));
    end

    // Outputs must hold while a table loads
    logic holding = 0;
    logic [17:0] held_near, held_far;

    always @(negedge clk)
        if (holding) begin
            if (near_levels !== held_near)
                mismatch("near outputs during load",
                         $sformatf("%b", near_levels), $sformatf("%b", held_near));
            if (far_levels !== held_far)
                mismatch("far outputs during load",
                         $sformatf("%b", far_levels), $sformatf("%b", held_far));
        end

    // Read a stream file and return its length
    function automatic int read_stream(input string name);
        int file, count;
        string line;
        byte character;
        file = $fopen({cases, "/", name}, "r");
        if (file == 0)
            $fatal(1, "decoder_tb: %s is missing", name);
        count = 0;
        while ($fgets(line, file)) begin
            if (line.len() >= 2 && line.substr(0, 1) == "//")
                continue;
            for (int k = 0; k < line.len(); k++) begin
                character = line[k];
                case (character)
                    "0", "1": begin
                        if (count == MAX_BITS)
                            $fatal(1, "decoder_tb: %s has more than %0d bits", name, MAX_BITS);
                        send[count] = character == "1";
                        count++;
                    end
                    " ", "\t", "\n", "\r": ;
                    default: $fatal(1, "decoder_tb: %s is garbled: %s", name, line);
                endcase
            end
        end
        $fclose(file);
        if (count == 0)
            $fatal(1, "decoder_tb: %s is empty", name);
        return count;
    endfunction

    // Read the expected outputs of the sixteen commands
    task automatic read_levels(input string name, input bit far_element);
        logic [17:0] words [0:STATES-1];
        for (int k = 0; k < STATES; k++)
            words[k] = 'x;
        $readmemb({cases, "/", name}, words);
        for (int k = 0; k < STATES; k++) begin
            if ($isunknown(words[k]))
                $fatal(1, "decoder_tb: %s is missing or garbled at state %0d", name, k);
            if (far_element)
                expected_far[k] = words[k];
            else
                expected_near[k] = words[k];
        end
    endtask

    // Shift a stream in, optionally toggling strobe and phase meanwhile
    task automatic shift_in(input int count, input bit toggle);
        for (int k = 0; k < count; k++) begin
            @(negedge clk);
            load = 1;
            sdi = send[k];
            if (toggle) begin
                strobe = k % 2;
                phase = 15 - k % 16;
            end
        end
        @(negedge clk);
        load = 0;
        strobe = 0;
        sdi = 0;
    endtask

    task automatic command(input logic [3:0] state);
        @(negedge clk);
        phase = state;
        strobe = 1;
        @(negedge clk);
        strobe = 0;
        @(negedge clk);
    endtask

    // Step all sixteen commands against the known answers
    task automatic step_states(input string near_name, input string far_name);
        read_levels(near_name, 0);
        if (far_name != "")
            read_levels(far_name, 1);
        for (int state = 0; state < STATES; state++) begin
            command(state);
            if (near_levels !== expected_near[state])
                mismatch($sformatf("near outputs at phase %0d", state),
                         $sformatf("%b", near_levels), $sformatf("%b", expected_near[state]));
            if (near_model_levels !== expected_near[state])
                mismatch($sformatf("near model at phase %0d", state),
                         $sformatf("%b", near_model_levels), $sformatf("%b", expected_near[state]));
            if (far_name != "") begin
                if (far_levels !== expected_far[state])
                    mismatch($sformatf("far outputs at phase %0d", state),
                             $sformatf("%b", far_levels), $sformatf("%b", expected_far[state]));
                if (far_model_levels !== expected_far[state])
                    mismatch($sformatf("far model at phase %0d", state),
                             $sformatf("%b", far_model_levels), $sformatf("%b", expected_far[state]));
            end
        end
    endtask

    int count;

    initial begin
        if (!$value$plusargs("cases=%s", cases))
            cases = "tests/cases";

        $display("decoder_tb: reset to the uncalibrated table");
        count = read_stream("reset_table.mem");
        if (count != TABLE_BITS)
            $fatal(1, "decoder_tb: reset_table.mem has %0d bits", count);
        for (int k = 0; k < TABLE_BITS; k++)
            reset_stream[k] = send[k];
        #1 rst_n = 0;
        repeat (3) @(negedge clk);
        rst_n = 1;
        step_states("reset_levels.mem", "reset_levels.mem");

        $display("decoder_tb: case C1, varactor codes vi 6 and vq 1");
        count = read_stream("c1_table.mem");
        if (count != TABLE_BITS)
            $fatal(1, "decoder_tb: c1_table.mem has %0d bits", count);
        shift_in(count, 0);
        step_states("c1_levels.mem", "reset_levels.mem");

        $display("decoder_tb: strobe during a load");
        command(5);
        held_near = near_levels;
        held_far = far_levels;
        count = read_stream("hold_table.mem");
        if (count != TABLE_BITS)
            $fatal(1, "decoder_tb: hold_table.mem has %0d bits", count);
        holding = 1;
        shift_in(count, 1);
        holding = 0;
        repeat (2) @(negedge clk);
        read_levels("hold_levels.mem", 0);
        read_levels("c1_levels.mem", 1);
        if (near_levels !== expected_near[5])
            mismatch("near outputs after load at phase 5",
                     $sformatf("%b", near_levels), $sformatf("%b", expected_near[5]));
        if (far_levels !== expected_far[5])
            mismatch("far outputs after load at phase 5",
                     $sformatf("%b", far_levels), $sformatf("%b", expected_far[5]));
        step_states("hold_levels.mem", "c1_levels.mem");

        $display("decoder_tb: short load");
        count = read_stream("short_stream.mem");
        if (count >= TABLE_BITS)
            $fatal(1, "decoder_tb: short_stream.mem has %0d bits", count);
        shift_in(count, 0);
        step_states("short_levels.mem", "");

        $display("decoder_tb: chain of two, %0d bits", MAX_BITS);
        count = read_stream("chain_stream.mem");
        if (count != MAX_BITS)
            $fatal(1, "decoder_tb: chain_stream.mem has %0d bits", count);
        shift_in(count, 0);
        step_states("chain_near_levels.mem", "chain_far_levels.mem");

        @(negedge clk);
        $display("decoder_tb: %0d cycles compared with the models", comparisons);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
