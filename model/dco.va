// Behavioural DCO for the loop decks in which the MMD is a circuit: the phase, in cycles, is
// the integral of f = f0 + kdco*(fine - fine_ref), and the output is a rail-to-rail square
// wave, vdd/2*(1 + tanh(sharp*sin(2*pi*phase))), through a small output resistance.
`include "constants.vams"
`include "disciplines.vams"

module dco(en, fine6, fine5, fine4, fine3, fine2, fine1, fine0, out, freq);
  input en, fine6, fine5, fine4, fine3, fine2, fine1, fine0;
  output out, freq;
  electrical en, fine6, fine5, fine4, fine3, fine2, fine1, fine0, out, freq;

  parameter real f0 = 712.5e6 from (0:inf);
  parameter real kdco = 190e3;
  parameter real fine_ref = 32;
  parameter real vdd = 1.8 from (0:inf);
  parameter real sharp = 8 from (0:inf);
  parameter real rout = 100 from (0:inf);

  real fine_code, f, phase;

  analog begin
    fine_code = (64*V(fine6) + 32*V(fine5) + 16*V(fine4) + 8*V(fine3)
                 + 4*V(fine2) + 2*V(fine1) + 1*V(fine0)) / vdd;
    f = (f0 + kdco*(fine_code - fine_ref)) * V(en)/vdd;
    phase = idt(f, 0);
    I(out) <+ (V(out) - vdd/2*(1 + tanh(sharp*sin(2*`M_PI*phase))))/rout;
    V(freq) <+ f*1e-9;
  end
endmodule
