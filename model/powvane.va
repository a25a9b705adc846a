// Powvane voltage reference

`include "constants.vams"
`include "disciplines.vams"

module powvane(VDD, VSS, EN, RSEL, TRIM1, TRIM0, VREF);
    inout VDD, VSS, EN, RSEL, TRIM1, TRIM0, VREF;
    electrical VDD, VSS, EN, RSEL, TRIM1, TRIM0, VREF;

    // Defaults are the fit at tt (make model). The model bench fits them at
    // every corner.

    // rppd unit and its temperature coefficients
    parameter real runit = 2.001e+04 from (0:inf);
    parameter real tcr1 = 0.0001661;
    parameter real tcr2 = 3.986e-07;

    // effective slope factor of the diode stacks, from their own Delta VGS
    parameter real n0 = 1.752 from (0:inf);
    parameter real n1 = -0.0004143;
    parameter real n2 = 7.896e-06;

    // VGS1 at the current density of M1. xti also takes up the bend of the
    // stacks' threshold with temperature, so it fits near 6 and not near the
    // 0.5 that mobility alone would give.
    parameter real vth0 = 0.1173 from (0:inf);
    parameter real kvt = 0.000434;
    parameter real xti = 6.177;
    parameter real ispec = 1e-9 from (0:inf);

    // The stacks are not deep in weak inversion, so a trim code moves Delta VGS
    // and VGS1 further than n*VT*ln of the current alone. Both terms are zero
    // at code 00 and are fitted from runs at the other codes.
    parameter real kdvgs = 0.26;
    parameter real kvgs = 0.3246;

    // output mirror, supply and load
    parameter real mirror = 0.9923 from (0:inf);
    parameter real tcmirror = 1.437e-05;
    parameter real kline = 0.0161;
    parameter real vfit = 1.2 from (0:inf);
    parameter real kdd = 4.443 from (0:inf);
    parameter real ron = 4e3 from [0:inf);

    // leakage with EN low
    parameter real ioff = 0.934e-9 from [0:inf);

    // fixed by the design
    parameter real tnom = 300.15 from (0:inf);
    parameter real units1 = 15.044;
    parameter real trimstep = 0.2;
    parameter real units2 = 20;
    parameter real units3 = 32;
    parameter real tap = 0.625 from (0:1);
    parameter real diodes = 8 from (1:inf);
    parameter real vlogic = 0.02 from (0:inf);
    parameter real vdropout = 0.8 from (0:inf);

    real temp, dtemp, thermal, supply, enable, trim1, trim0, code, r1units, shift;
    real r, n, dvgs, i1, vgs1, ibranch, on, vtop, select, vout, rout;

    analog begin
        temp = $temperature;
        dtemp = temp - tnom;
        thermal = $vt(temp);
        supply = V(VDD, VSS);
        enable = 1 / (1 + exp(-(V(EN, VSS) - 0.5 * supply) / vlogic));

        // trim code, two's complement from -2 to +1
        trim1 = 1 / (1 + exp(-(V(TRIM1, VSS) - 0.5 * supply) / vlogic));
        trim0 = 1 / (1 + exp(-(V(TRIM0, VSS) - 0.5 * supply) / vlogic));
        code = trim0 - 2 * trim1;
        r1units = units1 - trimstep * code;
        shift = ln(units1 / r1units);

        // resistors and the PTAT part
        r = runit * (1 + tcr1 * dtemp + tcr2 * dtemp * dtemp);
        n = n0 + n1 * dtemp + n2 * dtemp * dtemp;
        dvgs = n * thermal * ln(diodes) * (1 + kdvgs * shift);
        i1 = dvgs / (r1units * r);

        // CTAT part
        vgs1 = vth0 - kvt * dtemp + n * thermal * (ln(i1 / ispec) + kvgs * shift - xti * ln(temp / tnom));
        ibranch = vgs1 / (units2 * r) + i1;

        // The fit holds from 1.08 V up. Below, a smooth drop-out keeps the
        // model continuous while the supply ramps.
        on = 1 / (1 + exp(-(supply - vdropout) / vlogic));

        // output mirror into R3 and the tap
        vtop = on * mirror * (1 + tcmirror * dtemp) * units3 * r * ibranch * (1 + kline * (supply - vfit));
        select = 1 / (1 + exp(-(V(RSEL, VSS) - 0.5 * supply) / vlogic));
        vout = enable * vtop * (tap + (1 - tap) * select);
        // M12 is a current source, so VREF sees R3 below the chosen node
        rout = ron + units3 * r * (tap + select * (1 - tap));

        I(VREF, VSS) <+ (V(VREF, VSS) - vout) / rout;
        I(VDD, VSS) <+ on * (enable * kdd * ibranch + (1 - enable) * ioff);
    end
endmodule
