// Mode, range and trim decoder that steers the filter's three inputs and drives both VDBAs' trim plates.
module decoder (
  input  logic mode0,
  input  logic mode1,
  input  logic range,
  input  logic en,
  input  logic [5:0] trim,
  output logic sel1,
  output logic sel1_n,
  output logic sel2,
  output logic sel2_n,
  output logic sel3,
  output logic sel3_n,
  output logic rng,
  output logic rng_n,
  output logic [5:0] t,
  output logic [5:0] t_n
);

  // NODE SELECTS
  // sel_k high connects node k to vin, low holds it at vcm.
  assign sel1 = en & mode0;           // low-pass and notch
  assign sel2 = en & ~mode0 & ~mode1; // band-pass
  assign sel3 = en & mode1;           // high-pass and notch
  assign rng  = en & range;

  // COMPLEMENTS FOR THE TRANSMISSION GATES
  assign sel1_n = ~sel1;
  assign sel2_n = ~sel2;
  assign sel3_n = ~sel3;
  assign rng_n  = ~rng;

  // TRIM PLATES
  // t follows the trim pins while enabled. Muted, it holds the default code 32, so that a muted
  // part with unknown trim pins still has a known code.
  localparam logic [5:0] TRIM_DEFAULT = 6'b100000;
  assign t   = en ? trim : TRIM_DEFAULT;
  assign t_n = ~t;

endmodule
