// The measurements of the model's benches (model/revdtc_meas.sv) on signals with known
// answers. With +case=NAME the bench instead feeds one input that a measurement must refuse,
// and tests/model/run.tcl expects the run to stop with that measurement's message.
`timescale 1ns / 1ps

module tb_meas;
    import revdtc_meas::*;
    `include "checks.svh"

    localparam real PI = 3.14159265358979323846;

    initial begin
        real v[], re, im, f[], m[], p[], fc, pm, a[], b[];
        int n, k;
        string c;
        if ($value$plusargs("case=%s", c)) begin
            if (c == "tone_partial") begin           // 2.5 periods
                v = new[250];
                foreach (v[i]) v[i] = $cos(2.0 * PI * i / 100.0);
                tone(v, 1e-9, 1e7, re, im);
            end else if (c == "tone_nan") begin
                v = new[200];
                foreach (v[i]) v[i] = $cos(2.0 * PI * i / 100.0);
                v[17] = 0.0 / 0.0;
                tone(v, 1e-9, 1e7, re, im);
            end else if (c == "tone_empty") begin
                v = new[0];
                tone(v, 1e-9, 1e7, re, im);
            end else if (c == "cross_none_above") begin       // |T| above 1 everywhere
                f = '{1e4, 1e5, 1e6}; m = '{30.0, 10.0, 1.0}; p = '{-90.0, -100.0, -120.0};
                crossover(f, m, p, fc, pm, n);
            end else if (c == "cross_none_below") begin       // already below 1 at the lowest tone
                f = '{1e4, 1e5, 1e6}; m = '{-1.0, -10.0, -30.0}; p = '{-90.0, -100.0, -120.0};
                crossover(f, m, p, fc, pm, n);
            end else if (c == "cross_nan") begin
                f = '{1e4, 1e5, 1e6}; m = '{20.0, 0.0 / 0.0, -20.0}; p = '{-90.0, -100.0, -120.0};
                crossover(f, m, p, fc, pm, n);
            end else if (c == "cross_order") begin            // frequencies out of order
                f = '{1e4, 1e6, 1e5}; m = '{20.0, -20.0, 0.0}; p = '{-90.0, -100.0, -120.0};
                crossover(f, m, p, fc, pm, n);
            end else if (c == "worst_nan") begin
                v = '{1.0, 0.0 / 0.0, 2.0};
                k = worst(v);
            end else if (c == "worst_empty") begin
                v = new[0];
                k = worst(v);
            end else if (c == "average_short") begin          // 50 samples hold no 100 ns average at 1 ns
                v = new[50];
                fc = worst_average(v, 1e-9, 100e-9, 0.0);
            end else begin
                $fatal(1, "tb_meas: unknown case %s", c);
            end
            $display("tb_meas: case %s was measured, not refused", c);
            $finish;
        end

        // TONE: 3 mV at 0.6 rad and a 1 V constant, 10 MHz, 4 periods at 1 ns
        v = new[400];
        foreach (v[i]) v[i] = 1.0 + 3e-3 * $cos(2.0 * PI * 1e7 * i * 1e-9 + 0.6)
                              + 0.5 * $cos(2.0 * PI * 2.5e7 * i * 1e-9);   // another whole harmonic
        tone(v, 1e-9, 1e7, re, im);
        near("tone magnitude", $sqrt(re * re + im * im), 3e-3, 1e-12);
        near("tone phase", $atan2(im, re), 0.6, 1e-9);
        // a negative phase and a factor of 2 in amplitude show
        foreach (v[i]) v[i] = 6e-3 * $cos(2.0 * PI * 1e7 * i * 1e-9 - 1.2);
        tone(v, 1e-9, 1e7, re, im);
        near("tone magnitude, 6 mV", $sqrt(re * re + im * im), 6e-3, 1e-12);
        near("tone phase, -1.2 rad", $atan2(im, re), -1.2, 1e-9);

        // CROSSOVER: |T| = 1e6 / f (20 dB/dec), phase -90 - f / 1e5 deg; crossing at 1 MHz,
        // tones at 0.5, 0.8, 1.25, 2 MHz: in log f the magnitude is exact, 1 MHz lies halfway
        // from 0.8 to 1.25 MHz, and the phase there is (-98 - 102.5) / 2, a margin of 79.75
        f = '{0.5e6, 0.8e6, 1.25e6, 2e6};
        m = new[4];
        p = new[4];
        foreach (f[i]) begin
            m[i] = 20.0 * $log10(1e6 / f[i]);
            p[i] = -90.0 - f[i] / 1e5;
        end
        crossover(f, m, p, fc, pm, n);
        near("crossover frequency", fc, 1e6, 1e-3);
        near("phase margin", pm, 79.75, 1e-9);
        near("crossings", n, 1, 0);
        // a phase that wraps past -180 is unwrapped: margin -10 deg at the crossing
        p = '{-150.0, -170.0, 170.0, 150.0};
        crossover(f, m, p, fc, pm, n);
        near("unwrapped phase, margin below zero", pm, 180.0 + (-170.0 + (-190.0 + 170.0) * 0.5), 1e-9);
        // a second crossing is counted and the first taken
        m = '{6.0, 2.0, -2.0, 1.0};
        p = '{-90.0, -100.0, -110.0, -120.0};
        crossover(f, m, p, fc, pm, n);
        near("first crossing taken", fc, $exp($ln(0.8e6) + 0.5 * ($ln(1.25e6) - $ln(0.8e6))), 1e-3);
        near("first crossing's margin", pm, 75.0, 1e-9);

        // WORST: unequal values in both orders, and the first of equals
        a = '{3.0, 7.0, 5.0};
        near("worst, largest in the middle", worst(a), 1, 0);
        a = '{7.0, 3.0, 5.0};
        near("worst, largest first", worst(a), 0, 0);
        a = '{5.0, 3.0, 7.0};
        near("worst, largest last", worst(a), 2, 0);
        a = '{-1.0, -3.0};
        near("worst of negatives", worst(a), 0, 0);
        a = '{2.0, 2.0, 1.0};
        near("worst, first of equals", worst(a), 0, 0);

        // WINDOW AVERAGES: 300 ns at 1 ns, the middle 100 ns 5 mV above a 1 V level, with a
        // 100 ns ripple of 2 mV that averages out; against 1 V, the worst is 5 mV
        b = new[300];
        foreach (b[i]) b[i] = 1.0 + ((i >= 100 && i < 200) ? 5e-3 : 0.0) + 2e-3 * $sin(2.0 * PI * i / 100.0);
        near("worst 100 ns average", worst_average(b, 1e-9, 100e-9, 1.0), 5e-3, 1e-12);
        foreach (b[i]) b[i] = 1.0 - ((i >= 200) ? 7e-3 : 0.0);
        near("worst 100 ns average, below", worst_average(b, 1e-9, 100e-9, 1.0), 7e-3, 1e-12);
        near("average", average(b), 1.0 - 7e-3 / 3.0, 1e-12);
        done();
    end
endmodule
