// REELF real-number model
//
// The ladder as the transistors build it: three nodes (1, L and 3), each with its unit
// transconductors, its MIM capacitor with the series resistor, and the node's own parasitic
// capacitance and conductance. The state is the differential voltage of each node and of each
// MIM, integrated by the trapezoidal rule at a fixed step, so the model is stable at any step
// and the fast pole of a series resistor with the node's parasitics costs nothing. The unit
// figures come from a parameter file written by the model bench for one corner.
//
// Per node, with every unit reading its input delayed by its excess delay tau
// (x(t - tau) = x - tau dx/dt):
//   node 1:  Cp1 dv1/dt + C2 d(v1 - v3)/dt = 2g vin - g v1 - 2g vl - G1 v1 - (v1 - c1) / R1
//   node L:  CpL dvl/dt                    =   g v1 - g v3          - GL vl - (vl - cl) / RL
//   node 3:  Cp3 dv3/dt + C2 d(v3 - v1)/dt = 2g vl - g v3           - G3 v3 - (v3 - c3) / R3
//   MIM n:   Cn dcn/dt = (vn - cn) / Rn

`timescale 1ns / 1fs

module reelf_model #(
    parameter string PARAMS  = "reelf_tt.params",
    parameter real   STEP_NS = 5.0
) (
    input  real        inp,
    input  real        inn,
    input  logic [4:0] code,
    input  logic       rng,
    output real        outp,
    output real        outn
);

    localparam int N = 6;
    localparam int V1 = 0, VL = 1, V3 = 2, C1 = 3, CL = 4, C3 = 5;

    // units on each node, from the filter netlist
    localparam real WRITERS_1 = 5.0, WRITERS_L = 2.0, WRITERS_3 = 3.0;
    localparam real READERS_1 = 2.0, READERS_L = 4.0, READERS_3 = 2.0;

    // Unit figures per range at codes 0, 16 and 31
    localparam int POINTS = 3;

    function automatic int point_code(int p);
        return (p == 0) ? 0 : (p == 1) ? 16 : 31;
    endfunction
    real unit_g     [2][POINTS];
    real unit_gout  [2][POINTS];
    real unit_gin   [2][POINTS];
    real unit_cin   [2][POINTS];
    real unit_cwell [2][POINTS];
    real unit_cout  [2][POINTS];
    real unit_vocm  [2][POINTS];
    real unit_tau   [2][POINTS];
    bit  unit_read  [2][POINTS];

    // Passives at the corner
    real cap_1, cap_l, cap_3, cap_2, res_1, res_l, res_3, cap_load;
    int  passives_read;

    // Unit at the present code
    real g, gout, gin, cin, cwell, cout, vocm, tau;

    // Trapezoidal step: x' = step_matrix x + input_sum (u' + u) + input_diff (u' - u)
    real step_matrix [N][N];
    real input_sum   [N];
    real input_diff  [N];
    real x [N];
    real u;

    // M dx/dt = A x + B u + D du/dt
    real m [N][N];
    real a [N][N];
    real b [N];
    real d [N];
    logic [4:0] code_now;
    logic       rng_now;
    bit         valid;
    bit         warned;

    // Parameter file
    // Parameter file, PARAMS or the plusarg +reelf_params=FILE
    string params_file;

    function automatic void read_params();
        int fd, status, range_index, code_value, point;
        string key;
        real value, g_v, gout_v, gin_v, cin_v, cwell_v, cout_v, vocm_v, tau_v;
        params_file = PARAMS;
        void'($value$plusargs("reelf_params=%s", params_file));
        fd = $fopen(params_file, "r");
        if (fd == 0) $fatal(1, "reelf_model: cannot open %s", params_file);
        passives_read = 0;
        foreach (unit_read[r, p]) unit_read[r][p] = 0;
        while (!$feof(fd)) begin
            status = $fscanf(fd, " %s", key);
            if (status != 1) break;
            if (key == "#") begin
                void'($fgets(key, fd));
                continue;
            end
            if (key == "unit") begin
                status = $fscanf(fd, " %d %d %g %g %g %g %g %g %g %g", range_index, code_value,
                                 g_v, gout_v, gin_v, cin_v, cwell_v, cout_v, vocm_v, tau_v);
                if (status != 10) $fatal(1, "reelf_model: %s: a unit line holds %0d fields, not 10", params_file, status);
                point = -1;
                for (int p = 0; p < POINTS; p++) if (point_code(p) == code_value) point = p;
                if (range_index < 0 || range_index > 1 || point < 0)
                    $fatal(1, "reelf_model: %s: unit line for range %0d code %0d", params_file, range_index, code_value);
                if (!(g_v > 0.0)) $fatal(1, "reelf_model: %s: g must be a positive magnitude, not %g", params_file, g_v);
                unit_g[range_index][point]     = g_v;
                unit_gout[range_index][point]  = gout_v;
                unit_gin[range_index][point]   = gin_v;
                unit_cin[range_index][point]   = cin_v;
                unit_cwell[range_index][point] = cwell_v;
                unit_cout[range_index][point]  = cout_v;
                unit_vocm[range_index][point]  = vocm_v;
                unit_tau[range_index][point]   = tau_v;
                unit_read[range_index][point]  = 1;
            end else begin
                status = $fscanf(fd, " %g", value);
                if (status != 1) $fatal(1, "reelf_model: %s: no value for %s", params_file, key);
                if (!(value > 0.0)) $fatal(1, "reelf_model: %s: %s must be positive, not %g", params_file, key, value);
                if (key == "c1") cap_1 = value;
                else if (key == "cl") cap_l = value;
                else if (key == "c3") cap_3 = value;
                else if (key == "c2") cap_2 = value;
                else if (key == "r1") res_1 = value;
                else if (key == "rl") res_l = value;
                else if (key == "r3") res_3 = value;
                else if (key == "cload") cap_load = value;
                else $fatal(1, "reelf_model: %s: unknown key %s", params_file, key);
                passives_read++;
            end
        end
        $fclose(fd);
        if (passives_read != 8) $fatal(1, "reelf_model: %s holds %0d of the 8 passives", params_file, passives_read);
        foreach (unit_read[r, p])
            if (!unit_read[r][p]) $fatal(1, "reelf_model: %s has no unit at range %0d code %0d", params_file, r, point_code(p));
    endfunction

    // Unit at any code: g in log between the measured codes, the rest linear
    function automatic real between(real a, real b, real t);
        return a + t * (b - a);
    endfunction

    function automatic void unit_at(int range_index, int code_value);
        int p;
        real t;
        p = (code_value <= point_code(1)) ? 0 : 1;
        t = real'(code_value - point_code(p)) / real'(point_code(p + 1) - point_code(p));
        g     = $exp(between($ln(unit_g[range_index][p]), $ln(unit_g[range_index][p + 1]), t));
        gout  = between(unit_gout[range_index][p],  unit_gout[range_index][p + 1],  t);
        gin   = between(unit_gin[range_index][p],   unit_gin[range_index][p + 1],   t);
        cin   = between(unit_cin[range_index][p],   unit_cin[range_index][p + 1],   t);
        cwell = between(unit_cwell[range_index][p], unit_cwell[range_index][p + 1], t);
        cout  = between(unit_cout[range_index][p],  unit_cout[range_index][p + 1],  t);
        vocm  = between(unit_vocm[range_index][p],  unit_vocm[range_index][p + 1],  t);
        tau   = between(unit_tau[range_index][p],   unit_tau[range_index][p + 1],   t);
    endfunction

    // The node equations at the present unit
    function automatic void build();
        real h, cp1, cpl, cp3, g1, gl, g3, gt;

        h = STEP_NS * 1e-9;
        cp1 = WRITERS_1 * cout + READERS_1 * (cin + cwell);
        cpl = WRITERS_L * cout + READERS_L * (cin + cwell);
        cp3 = WRITERS_3 * cout + READERS_3 * (cin + cwell) + cap_load;
        g1 = WRITERS_1 * gout + READERS_1 * gin;
        gl = WRITERS_L * gout + READERS_L * gin;
        g3 = WRITERS_3 * gout + READERS_3 * gin;
        gt = g * tau;

        foreach (m[i, j]) begin
            m[i][j] = 0.0;
            a[i][j] = 0.0;
        end

        // node 1: gin (2), gs, read1 (2)
        m[V1][V1] = cp1 + cap_2 - gt;
        m[V1][VL] = -2.0 * gt;
        m[V1][V3] = -cap_2;
        a[V1][V1] = -g - g1 - 1.0 / res_1;
        a[V1][VL] = -2.0 * g;
        a[V1][C1] = 1.0 / res_1;
        b[V1] = 2.0 * g;
        d[V1] = -2.0 * gt;

        // node L: write1, write3
        m[VL][V1] = gt;
        m[VL][VL] = cpl;
        m[VL][V3] = -gt;
        a[VL][V1] = g;
        a[VL][VL] = -gl - 1.0 / res_l;
        a[VL][V3] = -g;
        a[VL][CL] = 1.0 / res_l;
        b[VL] = 0.0;
        d[VL] = 0.0;

        // node 3: read3 (2), gl
        m[V3][V1] = -cap_2;
        m[V3][VL] = 2.0 * gt;
        m[V3][V3] = cp3 + cap_2 - gt;
        a[V3][VL] = 2.0 * g;
        a[V3][V3] = -g - g3 - 1.0 / res_3;
        a[V3][C3] = 1.0 / res_3;
        b[V3] = 0.0;
        d[V3] = 0.0;

        // MIM capacitors behind their series resistors
        m[C1][C1] = cap_1;
        a[C1][V1] = 1.0 / res_1;
        a[C1][C1] = -1.0 / res_1;
        m[CL][CL] = cap_l;
        a[CL][VL] = 1.0 / res_l;
        a[CL][CL] = -1.0 / res_l;
        m[C3][C3] = cap_3;
        a[C3][V3] = 1.0 / res_3;
        a[C3][C3] = -1.0 / res_3;
        b[C1] = 0.0;
        b[CL] = 0.0;
        b[C3] = 0.0;
        d[C1] = 0.0;
        d[CL] = 0.0;
        d[C3] = 0.0;

        discretize(h);
    endfunction

    // (M/h - A/2) x' = (M/h + A/2) x + B (u' + u) / 2 + D (u' - u) / h, by Gauss-Jordan
    // elimination with partial pivoting
    real work [N][2 * N + 2];

    function automatic void discretize(real h);
        real pivot, factor, swap;
        int best;
        for (int i = 0; i < N; i++) begin
            for (int j = 0; j < N; j++) begin
                work[i][j] = m[i][j] / h - 0.5 * a[i][j];
                work[i][N + j] = m[i][j] / h + 0.5 * a[i][j];
            end
            work[i][2 * N] = 0.5 * b[i];
            work[i][2 * N + 1] = d[i] / h;
        end
        for (int col = 0; col < N; col++) begin
            best = col;
            for (int i = col + 1; i < N; i++)
                if ($abs(work[i][col]) > $abs(work[best][col])) best = i;
            if (work[best][col] == 0.0) $fatal(1, "reelf_model: singular step matrix");
            if (best != col)
                for (int j = 0; j < 2 * N + 2; j++) begin
                    swap = work[col][j];
                    work[col][j] = work[best][j];
                    work[best][j] = swap;
                end
            pivot = work[col][col];
            for (int j = 0; j < 2 * N + 2; j++) work[col][j] = work[col][j] / pivot;
            for (int i = 0; i < N; i++)
                if (i != col) begin
                    factor = work[i][col];
                    for (int j = 0; j < 2 * N + 2; j++) work[i][j] = work[i][j] - factor * work[col][j];
                end
        end
        for (int i = 0; i < N; i++) begin
            for (int j = 0; j < N; j++) step_matrix[i][j] = work[i][N + j];
            input_sum[i] = work[i][2 * N];
            input_diff[i] = work[i][2 * N + 1];
        end
    endfunction

    function automatic real not_a_number();
        return $bitstoreal(64'h7ff8_0000_0000_0000);
    endfunction

    // Outputs: the output common mode of node 3's units, plus and minus half of v3
    function automatic void drive();
        if (valid) begin
            outp = vocm + 0.5 * x[V3];
            outn = vocm - 0.5 * x[V3];
        end else begin
            outp = not_a_number();
            outn = not_a_number();
        end
    endfunction

    initial begin
        read_params();
        foreach (x[i]) x[i] = 0.0;
        u = 0.0;
        valid = 0;
        warned = 0;
        code_now = 'x;
        rng_now = 'x;
        drive();
    end

    // An unknown code or range has no cutoff, so the outputs become NaN. Each vector is tested
    // on its own, since Icarus reports a concatenation of known bits as unknown.
    always begin
        real x_next [N];
        real u_next;
        #(STEP_NS);
        if (($isunknown(code) || $isunknown(rng))) begin
            if (!warned) $error("reelf_model: code %b rng %b is unknown at %0t", code, rng, $realtime);
            warned = 1;
            valid = 0;
            code_now = 'x;
        end else begin
            if (!valid || code !== code_now || rng !== rng_now) begin
                code_now = code;
                rng_now = rng;
                unit_at(rng, code);
                build();
                valid = 1;
                warned = 0;
            end
            u_next = inp - inn;
            for (int i = 0; i < N; i++) begin
                x_next[i] = input_sum[i] * (u_next + u) + input_diff[i] * (u_next - u);
                for (int j = 0; j < N; j++) x_next[i] = x_next[i] + step_matrix[i][j] * x[j];
            end
            for (int i = 0; i < N; i++) x[i] = x_next[i];
            u = u_next;
        end
        drive();
    end

endmodule
