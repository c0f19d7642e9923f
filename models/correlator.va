// Behavioural model of the mazetta correlator: a Gilbert multiplier whose LO switches as a
// tanh, with resistive loads, an output pole, the RC integrator with its dump switch and the
// current-steering trim. The corner-dependent figures are parameters. Their defaults, in
// correlator_tt.vams, are the extracted block's figures at tt, written by `make renew-model` from
// the last sign-off run; `make check-model` fails when they differ from that run.

`include "constants.vams"
`include "disciplines.vams"
`include "correlator_tt.vams"

module correlator(RFP, RFN, LOP, LON, LOCM, OUTP, OUTN, INTP, INTN, DUMP,
                  TRIM5, TRIM4, TRIM3, TRIM2, TRIM1, TRIM0, IBIAS, VDD, VSS);
    inout RFP, RFN, LOP, LON, LOCM, OUTP, OUTN, INTP, INTN, DUMP;
    inout TRIM5, TRIM4, TRIM3, TRIM2, TRIM1, TRIM0, IBIAS, VDD, VSS;
    electrical RFP, RFN, LOP, LON, LOCM, OUTP, OUTN, INTP, INTN, DUMP;
    electrical TRIM5, TRIM4, TRIM3, TRIM2, TRIM1, TRIM0, IBIAS, VDD, VSS;
    electrical GRP, GRN;

    // corner figures
    // gain is |OUTP - OUTN| over the differential RF input with the LO held switched, read at
    // gain_frequency with the integrator attached, as the small_signal bench reads it
    parameter real gain = `CORRELATOR_GAIN from (0:inf);
    parameter real bandwidth = `CORRELATOR_BANDWIDTH from (0:inf);
    parameter real idd = `CORRELATOR_IDD from (0:inf);
    parameter real out_cm = `CORRELATOR_OUT_CM from (0:inf);
    parameter real locm = `CORRELATOR_LOCM from (0:inf);
    parameter real rload = `CORRELATOR_RLOAD from (0:inf);
    // the RF gates' bias resistor, which with the coupling sets the low -3 dB corner
    parameter real rf_bias = `CORRELATOR_RF_BIAS from (0:inf);

    // trim and offset: the mean step of the static bench's 64-code sweep, and the output offset at
    // code 32 with the LO at LOCM less the half step that the DAC's offset binary leaves there
    parameter real trim_step = `CORRELATOR_TRIM_STEP from [0:inf);
    parameter real offset = `CORRELATOR_OFFSET;

    // conditions the figures are given at
    parameter real vdd_nominal = 1.8 from (0:inf);
    parameter real cload = 50e-15 from [0:inf);
    parameter real gain_frequency = 10e6 from (0:inf);
    parameter real ibias_nominal = 20e-6 from [0:inf);

    // switching and fixed parts
    parameter real lo_switch = 0.1 from (0:inf);
    parameter real logic_threshold = 0.9;
    parameter real logic_width = 0.05 from (0:inf);
    parameter real rf_cm = 1.0465;
    parameter real coupling = 4.64e-12 from (0:inf);
    parameter real rint = 40e3 from (0:inf);
    parameter real cint = 0.5e-12 from (0:inf);
    parameter real ron_dump = 500 from (0:inf);
    parameter real roff_dump = 1e12 from (0:inf);
    parameter real ribias = 36.8e3 from (0:inf);
    parameter real rlocm = 10e3 from (0:inf);

    real omega, integrator_z2, yreal, yimag, zout, coupled, gm, gout;
    real iunit, itail, irest, cout;
    real vrf, lo, id, code, gdump;

    analog begin
        // transconductance from the gain at gain_frequency, through the RF coupling and into the
        // loads with the integrator attached
        omega = 2 * `M_PI * gain_frequency;
        integrator_z2 = rint * rint + 1.0 / (omega * cint * omega * cint);
        yreal = 1.0 / rload + rint / integrator_z2;
        yimag = 1.0 / (omega * cint) / integrator_z2;
        zout = 1.0 / sqrt(yreal * yreal + yimag * yimag);
        coupled = omega * rf_bias * coupling / sqrt(1 + pow(omega * rf_bias * coupling, 2));
        gm = gain / (zout * coupled);

        // output capacitance that puts the -3 dB point at bandwidth into cload; there the
        // coupling passes all and the integrator capacitor is a short
        gout = 1.0 / rload + 1.0 / rint;
        cout = sqrt(max(2.0 / pow(zout * coupled, 2) - gout * gout, 0.0)) / (2 * `M_PI * bandwidth);
        cout = max(cout - cload, 0.0);

        // currents: the DAC always sinks 63 units from the loads, the tail takes the rest of the
        // output common-mode drop, and whatever idd leaves goes straight to VSS
        iunit = trim_step / (2 * rload);
        itail = max(2 * (vdd_nominal - out_cm) / rload - 63 * iunit, 1e-9);
        irest = max(idd - ibias_nominal - itail - 63 * iunit, 0.0);

        // RF coupling and gate bias
        I(RFP, GRP) <+ coupling * ddt(V(RFP, GRP));
        I(RFN, GRN) <+ coupling * ddt(V(RFN, GRN));
        I(GRP, VSS) <+ (V(GRP, VSS) - rf_cm) / rf_bias;
        I(GRN, VSS) <+ (V(GRN, VSS) - rf_cm) / rf_bias;

        // multiplier; the tail is fixed and follows neither IBIAS nor the LO common mode
        vrf = V(GRP, GRN);
        lo = tanh(4 * V(LOP, LON) / lo_switch);
        id = itail * tanh(gm * vrf / itail) * lo;
        I(OUTP, VSS) <+ itail / 2 + id / 2 - offset / (2 * rload);
        I(OUTN, VSS) <+ itail / 2 - id / 2 + offset / (2 * rload);

        // trim code, offset binary; code 63 sinks every unit from OUTP
        code = 0;
        code = code + 32 * (1 + tanh((V(TRIM5, VSS) - logic_threshold) / logic_width)) / 2;
        code = code + 16 * (1 + tanh((V(TRIM4, VSS) - logic_threshold) / logic_width)) / 2;
        code = code + 8 * (1 + tanh((V(TRIM3, VSS) - logic_threshold) / logic_width)) / 2;
        code = code + 4 * (1 + tanh((V(TRIM2, VSS) - logic_threshold) / logic_width)) / 2;
        code = code + 2 * (1 + tanh((V(TRIM1, VSS) - logic_threshold) / logic_width)) / 2;
        code = code + (1 + tanh((V(TRIM0, VSS) - logic_threshold) / logic_width)) / 2;
        I(OUTP, VSS) <+ iunit * code;
        I(OUTN, VSS) <+ iunit * (63 - code);

        // loads and output pole
        I(VDD, OUTP) <+ V(VDD, OUTP) / rload;
        I(VDD, OUTN) <+ V(VDD, OUTN) / rload;
        I(OUTP, VSS) <+ cout * ddt(V(OUTP, VSS));
        I(OUTN, VSS) <+ cout * ddt(V(OUTN, VSS));

        // integrator and dump switch
        I(OUTP, INTP) <+ V(OUTP, INTP) / rint;
        I(OUTN, INTN) <+ V(OUTN, INTN) / rint;
        I(INTP, VSS) <+ cint * ddt(V(INTP, VSS));
        I(INTN, VSS) <+ cint * ddt(V(INTN, VSS));
        gdump = 1.0 / roff_dump
            + (1.0 / ron_dump - 1.0 / roff_dump) * (1 + tanh((V(DUMP, VSS) - logic_threshold) / logic_width)) / 2;
        I(INTP, INTN) <+ gdump * V(INTP, INTN);

        // bias, LO common mode and the rest of the supply current
        I(IBIAS, VSS) <+ V(IBIAS, VSS) / ribias;
        I(LOCM, VSS) <+ (V(LOCM, VSS) - locm) / rlocm;
        I(VDD, VSS) <+ irest;
    end
endmodule
