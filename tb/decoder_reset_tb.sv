module decoder_reset_tb;

  localparam logic [7:0] MUTED = 8'b01_01_01_01;

  logic mode0, mode1, range, en;
  logic sel1, sel1_n, sel2, sel2_n, sel3, sel3_n, rng, rng_n;
  logic [7:0] actual;
  int unknown_outputs = 0;
  int muted_failures = 0;

  decoder dut (.*);

  assign actual = {sel1, sel1_n, sel2, sel2_n, sel3, sel3_n, rng, rng_n};

  initial begin
    // POWER-UP
    {en, range, mode1, mode0} = 'x;
    #10;

    // KNOWN INPUTS, EN LOW
    for (int state = 0; state < 8; state++) begin
      {en, range, mode1, mode0} = {1'b0, 3'(state)};
      #10;
      for (int i = 0; i < 8; i++) begin
        if ($isunknown(actual[i]))
          unknown_outputs++;
        else if (actual[i] !== MUTED[i])
          muted_failures++;
      end
      if (actual !== MUTED)
        $display("state %b: outputs %b, muted is %b", {1'b0, 3'(state)}, actual, MUTED);
    end

    $display("unknown_outputs = %0d", unknown_outputs);
    $display("muted_failures = %0d", muted_failures);
    $finish(0);
  end

endmodule
