// revdtc_meas: the measurements of the model's benches (tb_pm, tb_step, tb_chip), kept apart so
// that the model's tests can give them signals with known answers (tests/model/tb_meas.sv).
// Each one stops the run ($fatal) on an input it cannot measure: an empty or partial window, a
// NaN, no crossing. Nothing here is a figure by default.
package revdtc_meas;

    localparam real PI = 3.14159265358979323846;

    function automatic bit bad_real(input real r);
        return r - r != 0.0;                            // NaN or infinite
    endfunction

    // The tone at f_hz in samples v[0..n-1] taken every ts seconds: v(t) ~ re cos(2 pi f t) -
    // im sin(2 pi f t) + ..., t from the first sample, as the DFT over the window gives it. The
    // window must hold whole periods of f (n ts = k / f); then a constant and any other whole
    // harmonic of 1/(n ts) fall out. Returns the complex amplitude (re, im): magnitude is the
    // tone's peak, angle its phase.
    task automatic tone(input real v[], input real ts, input real f_hz, output real re, output real im);
        real periods, w;
        int n;
        n = v.size();
        if (n < 2) $fatal(1, "revdtc_meas::tone: %0d samples, too few for a tone", n);
        if (!(ts > 0.0) || !(f_hz > 0.0)) $fatal(1, "revdtc_meas::tone: step %g s, frequency %g Hz", ts, f_hz);
        periods = n * ts * f_hz;
        if (periods < 0.999 || (periods - $floor(periods + 0.5) > 1e-6 * periods)
                            || ($floor(periods + 0.5) - periods > 1e-6 * periods))
            $fatal(1, "revdtc_meas::tone: the window holds %g periods, not a whole number", periods);
        re = 0.0;
        im = 0.0;
        for (int i = 0; i < n; i++) begin
            if (bad_real(v[i])) $fatal(1, "revdtc_meas::tone: sample %0d is %g", i, v[i]);
            w = 2.0 * PI * f_hz * i * ts;
            re += v[i] * $cos(w);
            im -= v[i] * $sin(w);
        end
        re = 2.0 * re / n;
        im = 2.0 * im / n;
    endtask

    // Where the loop gain's magnitude first falls through 0 dB, from the lowest frequency up:
    // fc interpolated linearly in log f between the two tones around it, the phase likewise
    // after unwrapping from the lowest tone, and the margin 180 + phase there. f must increase.
    // It stops the run when the magnitude never crosses (starts below or stays above 0 dB).
    // Returns the number of downward crossings, so a bench can say so when there are more.
    task automatic crossover(input real f[], input real mag_db[], input real ph_deg[],
                             output real fc_hz, output real pm_deg, output int crossings);
        real ph[], x, u;
        int n, k;
        n = f.size();
        if (n < 2 || mag_db.size() != n || ph_deg.size() != n)
            $fatal(1, "revdtc_meas::crossover: %0d, %0d and %0d points", n, mag_db.size(), ph_deg.size());
        ph = new[n];
        for (int i = 0; i < n; i++) begin
            if (bad_real(f[i]) || bad_real(mag_db[i]) || bad_real(ph_deg[i]))
                $fatal(1, "revdtc_meas::crossover: point %0d is %g Hz, %g dB, %g deg", i, f[i], mag_db[i], ph_deg[i]);
            if (i > 0 && !(f[i] > f[i - 1])) $fatal(1, "revdtc_meas::crossover: frequencies do not increase at point %0d", i);
            ph[i] = ph_deg[i];
            if (i > 0) begin                            // unwrap: within 180 deg of the last
                while (ph[i] - ph[i - 1] > 180.0) ph[i] -= 360.0;
                while (ph[i] - ph[i - 1] < -180.0) ph[i] += 360.0;
            end
        end
        if (!(mag_db[0] > 0.0))
            $fatal(1, "revdtc_meas::crossover: |T| is %g dB at the lowest tone, %g Hz: no crossing below it", mag_db[0], f[0]);
        k = -1;
        crossings = 0;
        for (int i = 1; i < n; i++)
            if (mag_db[i - 1] > 0.0 && !(mag_db[i] > 0.0)) begin
                crossings++;
                if (k < 0) k = i;
            end
        if (k < 0) $fatal(1, "revdtc_meas::crossover: |T| stays above 0 dB up to %g Hz", f[n - 1]);
        u = mag_db[k - 1] / (mag_db[k - 1] - mag_db[k]);  // 0..1 from tone k-1 to tone k
        x = $ln(f[k - 1]) + u * ($ln(f[k]) - $ln(f[k - 1]));
        fc_hz = $exp(x);
        pm_deg = 180.0 + ph[k - 1] + u * (ph[k] - ph[k - 1]);
    endtask

    // The index of the largest of v (the first of equals); stops the run on none or a NaN.
    function automatic int worst(input real v[]);
        int k;
        if (v.size() == 0) $fatal(1, "revdtc_meas::worst: no values");
        k = 0;
        for (int i = 0; i < v.size(); i++) begin
            if (bad_real(v[i])) $fatal(1, "revdtc_meas::worst: value %0d is %g", i, v[i]);
            if (v[i] > v[k]) k = i;
        end
        return k;
    endfunction

    // The 100 ns averages of a record sampled every ts seconds: the largest distance of one from
    // ref. Stops the run on a window of no whole average or a NaN.
    function automatic real worst_average(input real v[], input real ts, input real width, input real ref_v);
        int per, nwin;
        real s, d, dmax;
        per = int'(width / ts);                      // int' rounds to the nearest
        if (per < 1 || v.size() < per)
            $fatal(1, "revdtc_meas::worst_average: %0d samples hold no whole %g s average", v.size(), width);
        nwin = v.size() / per;
        dmax = 0.0;
        for (int w = 0; w < nwin; w++) begin
            s = 0.0;
            for (int i = w * per; i < (w + 1) * per; i++) begin
                if (bad_real(v[i])) $fatal(1, "revdtc_meas::worst_average: sample %0d is %g", i, v[i]);
                s += v[i];
            end
            d = s / per - ref_v;
            if (d < 0.0) d = -d;
            if (d > dmax) dmax = d;
        end
        return dmax;
    endfunction

    // The average of a record; stops the run on none or a NaN.
    function automatic real average(input real v[]);
        real s;
        if (v.size() == 0) $fatal(1, "revdtc_meas::average: no samples");
        s = 0.0;
        foreach (v[i]) begin
            if (bad_real(v[i])) $fatal(1, "revdtc_meas::average: sample %0d is %g", i, v[i]);
            s += v[i];
        end
        return s / v.size();
    endfunction

endpackage
