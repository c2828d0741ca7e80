// Behavioural model of the coxpump reconfigurable charge pump (hand-over view).
// Slow-switching-limit model of Ballo et al., IEEE Access 2021, Sec. II-III:
//   Vout(open circuit) = Neff*Vck + VDD,  Neff = N/(1+alpha_t)           eq. (2), (10)
//   Rout = N^2/(C_cp f) + [CKAR on] N^2/(C_ckar f)                        eq. (11)
//   Iin  = Iout + N*k*Iout + alpha_b*C_cp*f*k^2*VDD                      conversion + eq. (1)
// States (Table 1): stg_en selects N = n_max/2 or n_max; ckar_en selects Vck = VDD or VDD/2.
// Parameter defaults are the milestone-1 design values; the transistor-level
// benches, not this model, are what the spec is checked against.
`include "disciplines.vams"

module charge_pump_model(vdd, vss, vout, stg_en, ckar_en);
    inout vdd, vss, vout;
    input stg_en, ckar_en;
    electrical vdd, vss, vout, stg_en, ckar_en;

    parameter real n_max = 4 from [2:inf);
    parameter real c_cp = 10e-12 from (0:inf);
    parameter real c_ckar = 10e-12 from (0:inf);
    parameter real f_clk = 1e6 from (0:inf);
    parameter real alpha_b = 0.05 from [0:1);
    parameter real alpha_t = 0.0 from [0:1);

    real vd, n, k, voc, rout, iout;

    analog begin
        vd = V(vdd, vss);
        n = (V(stg_en, vss) > 0.5 * vd) ? n_max : 0.5 * n_max;
        k = (V(ckar_en, vss) > 0.5 * vd) ? 0.5 : 1.0;
        voc = n / (1.0 + alpha_t) * k * vd + vd;
        rout = n * n / (c_cp * f_clk);
        if (k < 1.0)
            rout = rout + n * n / (c_ckar * f_clk);
        iout = (voc - V(vout, vss)) / rout;
        I(vss, vout) <+ iout;
        I(vdd, vss) <+ iout * (1.0 + n * k) + alpha_b * c_cp * f_clk * k * k * vd;
    end
endmodule
