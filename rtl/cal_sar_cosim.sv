// Vector wrapper of the calibration logic for ngspice's d_cosim under Icarus.
`timescale 1ns / 1ps

module cal_sar_cosim (
    input  logic [2:0]  in_vec,     // {rst_n, clk, cmp}
    output logic [24:0] out_vec     // {done, precharge, cmp_en, tone_en, half, code[5:0], tone[13:0]}
);

  logic [5:0]  code;
  logic [13:0] tone;
  logic        half, tone_en, cmp_en, precharge, done;

  cal_sar logic_core (
      .clk(in_vec[1]),
      .rst_n(in_vec[2]),
      .cmp(in_vec[0]),
      .code(code),
      .half(half),
      .tone(tone),
      .tone_en(tone_en),
      .cmp_en(cmp_en),
      .precharge(precharge),
      .done(done)
  );

  assign out_vec = {done, precharge, cmp_en, tone_en, half, code, tone};

endmodule
