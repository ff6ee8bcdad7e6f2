module decoder_tb;

  logic mode0, mode1, range, en;
  logic sel1, sel1_n, sel2, sel2_n, sel3, sel3_n, rng, rng_n;
  logic [7:0] actual;
  logic [7:0] expected [16];
  int failures = 0;
  int checks = 0;

  decoder dut (.*);

  assign actual = {sel1, sel1_n, sel2, sel2_n, sel3, sel3_n, rng, rng_n};

  initial begin
    // MODE TABLE
    // Indexed by {en, range, mode1, mode0}. Each pair of bits is a select and its complement,
    // in the order sel1, sel2, sel3, rng.
    expected[4'b0000] = 8'b01_01_01_01;  // muted
    expected[4'b0001] = 8'b01_01_01_01;  // muted
    expected[4'b0010] = 8'b01_01_01_01;  // muted
    expected[4'b0011] = 8'b01_01_01_01;  // muted
    expected[4'b0100] = 8'b01_01_01_01;  // muted
    expected[4'b0101] = 8'b01_01_01_01;  // muted
    expected[4'b0110] = 8'b01_01_01_01;  // muted
    expected[4'b0111] = 8'b01_01_01_01;  // muted
    expected[4'b1000] = 8'b01_10_01_01;  // band-pass
    expected[4'b1001] = 8'b10_01_01_01;  // low-pass
    expected[4'b1010] = 8'b01_01_10_01;  // high-pass
    expected[4'b1011] = 8'b10_01_10_01;  // notch
    expected[4'b1100] = 8'b01_10_01_10;  // band-pass, high range
    expected[4'b1101] = 8'b10_01_01_10;  // low-pass, high range
    expected[4'b1110] = 8'b01_01_10_10;  // high-pass, high range
    expected[4'b1111] = 8'b10_01_10_10;  // notch, high range

    // EVERY INPUT STATE
    for (int state = 0; state < 16; state++) begin
      {en, range, mode1, mode0} = 4'(state);
      #10;
      for (int i = 0; i < 8; i++) begin
        checks++;
        if (actual[i] !== expected[state][i])
          failures++;
      end
      if (actual !== expected[state])
        $display("state %b: outputs %b, expected %b", 4'(state), actual, expected[state]);
    end

    $display("failures = %0d", failures);
    $display("checks = %0d", checks);
    $finish(0);
  end

endmodule
