// kerbp real-number model

`timescale 1ps / 1fs

module kerbp_model #(
    // clock and references (differential volts)
    parameter real FS = 42.8e6,
    parameter real VREF = 0.6,
    parameter real TEMP_K = 300.15,

    // first resonator, each path, Cs1B at mid-code 1000b and the weight of
    // each trim group
    parameter real CS1A = 0.5e-12,
    parameter real CS1B = 0.5e-12,
    parameter real TRIM_W3 = 7.76e-15,
    parameter real TRIM_W2 = 3.88e-15,
    parameter real TRIM_W1 = 1.94e-15,
    parameter real TRIM_W0 = 0.97e-15,
    parameter real CH1A = 2.5e-12,
    parameter real CH1B = 2.5e-12,

    // second resonator, each path
    parameter real CS2A = 0.5e-12,
    parameter real CS2B = 0.5e-12,
    parameter real CH2A = 2.0e-12,
    parameter real CH2B = 2.0e-12,

    // amplifiers in their resonator feedback
    parameter real GAIN1 = 1.0e4,
    parameter real LOOP1 = 7.4e3,
    parameter real UNITY1 = 150e6,
    parameter real SLEW1 = 300e6,
    parameter real NOISE1 = 100e-6,
    parameter real KEPT1 = 40e-6,
    parameter real CARRY1 = 15e-6,
    parameter real GAIN2 = 1.0e4,
    parameter real LOOP2 = 6.9e3,
    parameter real UNITY2 = 200e6,
    parameter real SLEW2 = 300e6,
    parameter real NOISE2 = 100e-6,
    parameter real KEPT2 = 40e-6,
    parameter real CARRY2 = 15e-6,
    parameter real SETTLE = 21e-9,

    // sampling network of each path: instant and tracking time constant
    parameter real DELAY_A = 0.0,
    parameter real DELAY_B = 0.0,
    parameter real TAU_A = 0.0,
    parameter real TAU_B = 0.0,

    // comparators
    parameter real OFFSET_A = 0.0,
    parameter real OFFSET_B = 0.0,

    // noise on (1) or off (0)
    parameter int NOISE_ON = 1
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic [3:0] trim,
    input  int         seed,
    input  real        amplitude,
    input  real        frequency,
    input  real        phase,
    output logic       decision,
    output logic       path_b,
    output real        y1,
    output real        y2
);

    localparam real K_BOLTZMANN = 1.380649e-23;
    localparam real PI = 3.14159265358979;

    // state of each path: index 0 is path A, 1 is path B
    real    held1 [2];
    real    held2 [2];
    real    sampled1 [2];
    real    sampled2 [2];
    real    feedback [2];
    real    out1, out2;
    real    carried1, carried2;
    longint slot;
    longint unsigned state;
    real    spare;
    logic   spare_ready;

    // Gaussian draws, xorshift64* into Box-Muller, the same in every simulator
    function real uniform();
        state = state ^ (state >> 12);
        state = state ^ (state << 25);
        state = state ^ (state >> 27);
        uniform = real'((state * 64'h2545F4914F6CDD1D) >> 11) / 9007199254740992.0 + 1.0e-300;
    endfunction

    function real noise(input real sigma);
        real radius, angle;
        if (spare_ready) begin
            noise = sigma * spare;
            spare_ready = 1'b0;
        end else begin
            radius = $sqrt(-2.0 * $ln(uniform()));
            angle = 2.0 * PI * uniform();
            spare = radius * $sin(angle);
            spare_ready = 1'b1;
            noise = sigma * radius * $cos(angle);
        end
        if (NOISE_ON == 0)
            noise = 0.0;
    endfunction

    // one transfer of a double-delay resonator with finite amplifier gain:
    // y = -a y_held + g drive, with a = (1 + 1/A) / (1 + 1/T) and
    // g = (Cs/Ch) / (1 + 1/T) for amplifier gain A and loop gain T
    function real transfer(input real held, input real drive, input real cs, input real ch,
                                     input real gain, input real loop_gain);
        transfer = -(1.0 + 1.0 / gain) / (1.0 + 1.0 / loop_gain) * held
                   + cs / ch / (1.0 + 1.0 / loop_gain) * drive;
    endfunction

    // the amplifier output moves from start to target: slewing at the slew
    // rate until the error is slew times tau, then settling with tau
    function real settle(input real start, input real target, input real unity, input real slew);
        real tau, step, slewing;
        tau = 1.0 / (2.0 * PI * unity);
        step = target - start;
        slewing = (step < 0.0 ? -step : step) / slew - tau;
        if (slewing <= 0.0)
            settle = target - step * $exp(-SETTLE / tau);
        else if (slewing >= SETTLE)
            settle = start + (step > 0 ? 1.0 : -1.0) * slew * SETTLE;
        else
            settle = target - (step > 0 ? 1.0 : -1.0) * slew * tau * $exp(-(SETTLE - slewing) / tau);
    endfunction

    // tone at the pins as tracked by one path's sampling network (first
    // order, time constant tau) and sampled at that path's instant
    function real tracked(input real t, input real tau);
        real omega, lag;
        omega = 2.0 * PI * frequency;
        lag = $atan(omega * tau);
        tracked = amplitude / $sqrt(1.0 + (omega * tau) ** 2) * $sin(omega * t + phase - lag);
    endfunction

    // part of the output noise draw that another node holds
    function real share(input real part, input real whole);
        share = whole > 0.0 ? part / whole : 0.0;
    endfunction

    // Each trim group goes to the bottom plate or to VCM, so Cs1B is its
    // mid-code value moved by the weight of every bit that differs from 1000b.
    function real cs1(input bit path);
        cs1 = path ? CS1B + (real'(trim[3]) - 1.0) * TRIM_W3 + real'(trim[2]) * TRIM_W2
                     + real'(trim[1]) * TRIM_W1 + real'(trim[0]) * TRIM_W0
                   : CS1A;
    endfunction

    always @(posedge clk or negedge rst_n) begin : loop
        bit here, there;
        real t, target, amplifier;
        if (!rst_n) begin
            state = {32'h9e3779b9, seed};
            spare_ready = 1'b0;
            for (int path = 0; path < 2; path++) begin
                held1[path] = 0.0;
                held2[path] = 0.0;
                sampled1[path] = 0.0;
                sampled2[path] = 0.0;
                feedback[path] = 0.0;
            end
            out1 = 0.0;
            out2 = 0.0;
            carried1 = 0.0;
            carried2 = 0.0;
            slot = 0;
            decision <= 1'b0;
            path_b <= 1'b0;
            y1 <= 0.0;
            y2 <= 0.0;
        end else begin
            here = slot[0];
            there = ~here;
            t = real'(slot) / FS;

            // first resonator: this path transfers its input sample against its decision
            target = transfer(held1[here], feedback[here] - sampled1[here], cs1(here),
                              here ? CH1B : CH1A, GAIN1, LOOP1) - carried1;
            // The noise of the transfer sits on the output, and part of it on
            // the summing node when the storage switches open. The storage
            // pair keeps KEPT of it, and the summing node's own capacitance
            // carries CARRY into the other path's transfer. All three come
            // from one draw, because one set of sources makes them.
            amplifier = noise(NOISE1);
            out1 = settle(out1, target, UNITY1, SLEW1) + amplifier;
            held1[here] = out1 - amplifier + share(KEPT1, NOISE1) * amplifier;
            carried1 = share(CARRY1, NOISE1) * amplifier;

            // second resonator: the other path transfers what it sampled of the first
            target = transfer(held2[there], sampled2[there] + feedback[there], there ? CS2B : CS2A,
                              there ? CH2B : CH2A, GAIN2, LOOP2) - carried2;
            amplifier = noise(NOISE2);
            out2 = settle(out2, target, UNITY2, SLEW2) + amplifier;
            held2[there] = out2 - amplifier + share(KEPT2, NOISE2) * amplifier;
            carried2 = share(CARRY2, NOISE2) * amplifier;

            // the other path's comparator decides at the end of the slot
            feedback[there] = (out2 + (there ? OFFSET_B : OFFSET_A) >= 0.0) ? VREF : -VREF;
            decision <= feedback[there] > 0.0;
            path_b <= there;

            // this path's second-stage capacitors take the first resonator's output
            sampled2[here] = out1 + noise($sqrt(2.0 * K_BOLTZMANN * TEMP_K / (here ? CS2B : CS2A)));

            // the other path samples the input at the end of the slot
            sampled1[there] = tracked(t + 1.0 / FS + (there ? DELAY_B : DELAY_A), there ? TAU_B : TAU_A)
                              + noise($sqrt(2.0 * K_BOLTZMANN * TEMP_K / cs1(there)));

            y1 <= out1;
            y2 <= out2;
            slot = slot + 1;
        end
    end

endmodule
