// Photon counter channel
`timescale 1ns / 1ps

module counter (
    input  logic spad,
    input  logic clear,
    input  logic range_select,
    input  real  vref1l,
    input  real  vref1h,
    input  real  vref2l,
    input  real  vref2h,
    output logic we,
    output logic done1,
    output real  hold1,
    output real  hold2
);
  logic steer, clri, comp2;

  stage1 s1 (
      .spad(spad), .clear(clear), .range_select(range_select), .vrefl(vref1l), .vrefh(vref1h),
      .comp2(comp2), .steer(steer), .clri(clri), .done(done1), .hold(hold1)
  );

  stage2 s2 (
      .steer(steer), .clri(clri), .range_select(range_select), .vrefl(vref2l), .vrefh(vref2h),
      .comp(comp2), .we(we), .hold(hold2)
  );
endmodule
