module decoder_tb;

  localparam int CODES = 11;

  logic mode0, mode1, range, en;
  logic [5:0] trim;
  logic sel1, sel1_n, sel2, sel2_n, sel3, sel3_n, rng, rng_n;
  logic [5:0] t, t_n;
  logic [7:0] actual;
  logic [11:0] actual_trim;
  logic [7:0] expected [16];
  logic [5:0] codes [CODES];
  logic [11:0] expected_trim [CODES];
  logic [11:0] expected_muted;
  logic [11:0] expect_trim;
  int failures = 0;
  int checks = 0;

  decoder dut (.*);

  assign actual = {sel1, sel1_n, sel2, sel2_n, sel3, sel3_n, rng, rng_n};
  assign actual_trim = {t, t_n};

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

    // TRIM TABLE
    // Each code on the trim pins, with {t, t_n} as en high gives them. With en low every code
    // gives the default code 32. The codes hold each bit at 0 and at 1.
    codes[0]  = 6'b000000;  expected_trim[0]  = 12'b000000_111111;  // 0
    codes[1]  = 6'b111111;  expected_trim[1]  = 12'b111111_000000;  // 63
    codes[2]  = 6'b100000;  expected_trim[2]  = 12'b100000_011111;  // 32, the default
    codes[3]  = 6'b011111;  expected_trim[3]  = 12'b011111_100000;  // 31
    codes[4]  = 6'b010101;  expected_trim[4]  = 12'b010101_101010;  // 21
    codes[5]  = 6'b101010;  expected_trim[5]  = 12'b101010_010101;  // 42
    codes[6]  = 6'b000001;  expected_trim[6]  = 12'b000001_111110;  // 1
    codes[7]  = 6'b000010;  expected_trim[7]  = 12'b000010_111101;  // 2
    codes[8]  = 6'b000100;  expected_trim[8]  = 12'b000100_111011;  // 4
    codes[9]  = 6'b001000;  expected_trim[9]  = 12'b001000_110111;  // 8
    codes[10] = 6'b010000;  expected_trim[10] = 12'b010000_101111;  // 16
    expected_muted = 12'b100000_011111;

    // EVERY INPUT STATE WITH EVERY TRIM CODE
    for (int code = 0; code < CODES; code++) begin
      for (int state = 0; state < 16; state++) begin
        {en, range, mode1, mode0} = 4'(state);
        trim = codes[code];
        expect_trim = state[3] ? expected_trim[code] : expected_muted;
        #10;
        for (int i = 0; i < 8; i++) begin
          checks++;
          if (actual[i] !== expected[state][i])
            failures++;
        end
        for (int i = 0; i < 12; i++) begin
          checks++;
          if (actual_trim[i] !== expect_trim[i])
            failures++;
        end
        if (actual !== expected[state] || actual_trim !== expect_trim)
          $display("state %b trim %b: outputs %b %b, expected %b %b", 4'(state), trim,
                   actual, actual_trim, expected[state], expect_trim);
      end
    end

    $display("failures = %0d", failures);
    $display("checks = %0d", checks);
    $finish(0);
  end

endmodule
