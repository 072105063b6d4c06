// Decoder reset test

`timescale 1ns / 1ps

module decoder_reset_tb;

    localparam int OUTPUTS = 19;

    // Every input but rst_n stays unknown until reset is released
    logic clk = 1'bx;
    logic rst_n = 1'bx;
    logic [3:0] phase = 'x;
    logic strobe = 1'bx;
    logic load = 1'bx;
    logic sdi = 1'bx;

    logic [4:0] ic, qc;
    logic [2:0] vi, vq;
    logic ineg, qneg, sdo;

    decoder dut (.clk, .rst_n, .phase, .strobe, .load, .sdi, .sdo, .ic, .qc, .ineg, .qneg, .vi, .vq);

    wire [OUTPUTS-1:0] outputs = {ineg, qneg, ic, qc, vi, vq, sdo};
    logic [OUTPUTS-1:0] unknown = '0;
    int samples = 0;
    int reset_unknowns;

    task automatic sample(input string when);
        samples++;
        for (int k = 0; k < OUTPUTS; k++)
            if ($isunknown(outputs[k]) && !unknown[k]) begin
                unknown[k] = 1;
                $display("decoder_reset_tb: output bit %0d of {ineg, qneg, ic, qc, vi, vq, sdo} is unknown %s", k, when);
            end
    endtask

    initial begin
        $display("decoder_reset_tb: reset with the clock stopped");
        #5 rst_n = 0;
        #1 clk = 0;
        #4 sample("with the clock stopped");

        $display("decoder_reset_tb: clock running in reset");
        repeat (4) begin
            #10 clk = 1;
            #10 clk = 0;
            sample("with the clock running in reset");
        end

        $display("decoder_reset_tb: reset released, inputs idle");
        {phase, strobe, load, sdi} = '0;
        #5 rst_n = 1;
        repeat (4) begin
            #5 clk = 1;
            #10 clk = 0;
            #5 sample("after reset");
        end

        $display("decoder_reset_tb: outputs {ineg, qneg, ic, qc, vi, vq, sdo} read %b after %0d samples", outputs, samples);
        reset_unknowns = $countones(unknown);
        $display("reset_unknowns = %0d", reset_unknowns);
        $finish;
    end

endmodule
