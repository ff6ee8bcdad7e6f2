module decoder_reset_tb;

  // {sel1, sel1_n, sel2, sel2_n, sel3, sel3_n, rng, rng_n, t, t_n} with en low: every select at
  // vcm, the low range and the default trim code 32.
  localparam logic [19:0] MUTED = {8'b01_01_01_01, 6'b100000, 6'b011111};

  logic mode0, mode1, range, en;
  logic [5:0] trim;
  logic sel1, sel1_n, sel2, sel2_n, sel3, sel3_n, rng, rng_n;
  logic [5:0] t, t_n;
  logic [19:0] actual;
  int unknown_outputs = 0;
  int muted_failures = 0;

  decoder dut (.*);

  assign actual = {sel1, sel1_n, sel2, sel2_n, sel3, sel3_n, rng, rng_n, t, t_n};

  initial begin
    // POWER-UP
    {en, range, mode1, mode0} = 'x;
    trim = 'x;
    #10;

    // KNOWN INPUTS, EN LOW, TRIM PINS STILL UNKNOWN
    for (int state = 0; state < 8; state++) begin
      {en, range, mode1, mode0} = {1'b0, 3'(state)};
      #10;
      for (int i = 0; i < 20; i++) begin
        if ($isunknown(actual[i]))
          unknown_outputs++;
        else if (actual[i] !== MUTED[i])
          muted_failures++;
      end
      if (actual !== MUTED)
        $display("state %b trim %b: outputs %b, muted is %b", {1'b0, 3'(state)}, trim, actual, MUTED);
    end

    $display("unknown_outputs = %0d", unknown_outputs);
    $display("muted_failures = %0d", muted_failures);
    $finish(0);
  end

endmodule
