//! Step response of the amplify loop

use std::f64::consts::PI;

/// Two-pole loop around a Miller op-amp whose input pair saturates as tanh
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct Loop {
    /// Feedback factor
    pub beta: f64,
    /// Op-amp unity-gain frequency gm1/Cc in Hz
    pub gbw_hz: f64,
    /// Non-dominant pole in Hz
    pub p2_hz: f64,
    /// Input-referred linear range of the pair, I_tail/gm1 = 2/(gm/ID)
    pub v_pair: f64,
}

impl Loop {
    /// Time constant of the closed loop with one pole
    pub fn tau(&self) -> f64 {
        1.0 / (2.0 * PI * self.beta * self.gbw_hz)
    }

    /// Output error at which slewing ends, 2/(β gm/ID)
    pub fn v_linear(&self) -> f64 {
        self.v_pair / self.beta
    }

    /// Slew rate I_tail/Cc in V/s
    pub fn slew_rate(&self) -> f64 {
        2.0 * PI * self.gbw_hz * self.v_pair
    }

    /// Loop crossover frequency in Hz, where |T| = 1 with both poles
    pub fn crossover_hz(&self) -> f64 {
        let (a, p2) = (self.beta * self.gbw_hz, self.p2_hz);

        // Solve (a/f)^2 = 1 + (f/p2)^2 for f^2
        let f2 = (-p2 * p2 + (p2.powi(4) + 4.0 * a * a * p2 * p2).sqrt()) / 2.0;
        f2.sqrt()
    }

    /// Phase margin in degrees of the two-pole loop
    pub fn phase_margin_deg(&self) -> f64 {
        90.0 - (self.crossover_hz() / self.p2_hz).atan().to_degrees()
    }

    fn check(&self) -> Result<(), String> {
        for (name, value) in [
            ("beta", self.beta),
            ("GBW", self.gbw_hz),
            ("second pole", self.p2_hz),
            ("pair range", self.v_pair),
        ] {
            if !(value.is_finite() && value > 0.0) {
                return Err(format!("step model: {name} must be positive, not {value}"));
            }
        }
        if self.beta > 1.0 {
            return Err(format!("step model: beta must not exceed 1, not {}", self.beta));
        }
        Ok(())
    }
}

/// Settling time of the single-pole model T = τ[(V0/V_L - 1) + ln(V_L/ε)]
pub fn single_pole_time(tau: f64, v0: f64, v_linear: f64, epsilon: f64) -> f64 {
    if v0 <= v_linear {
        tau * (v0 / epsilon).ln().max(0.0)
    } else if v_linear <= epsilon {
        tau * (v0 - epsilon) / v_linear
    } else {
        tau * ((v0 / v_linear - 1.0) + (v_linear / epsilon).ln())
    }
}

/// Waveform of a step of `v0` volts at the output, sampled every `dt` seconds until `t_end`
pub fn response(lp: &Loop, v0: f64, dt: f64, t_end: f64) -> Result<Vec<(f64, f64)>, String> {
    lp.check()?;
    if !(v0 > 0.0 && dt > 0.0 && t_end > dt) {
        return Err(format!(
            "step model: needs a positive step and time, not {v0} V over {t_end} s"
        ));
    }
    let wu = 2.0 * PI * lp.gbw_hz;
    let w2 = 2.0 * PI * lp.p2_hz;

    // State: the Miller integrator's output and the loop output, both toward v0
    let derivative = |internal: f64, out: f64| -> (f64, f64) {
        let error_in = lp.beta * (v0 - out);
        let d_internal = wu * lp.v_pair * (error_in / lp.v_pair).tanh();
        let d_out = w2 * (internal - out);
        (d_internal, d_out)
    };

    // Integrate with fourth-order Runge-Kutta
    let steps = (t_end / dt).ceil() as usize;
    let mut state = (0.0_f64, 0.0_f64);
    let mut wave = Vec::with_capacity(steps + 1);
    wave.push((0.0, 0.0));
    for k in 1..=steps {
        let (a, b) = state;
        let k1 = derivative(a, b);
        let k2 = derivative(a + dt / 2.0 * k1.0, b + dt / 2.0 * k1.1);
        let k3 = derivative(a + dt / 2.0 * k2.0, b + dt / 2.0 * k2.1);
        let k4 = derivative(a + dt * k3.0, b + dt * k3.1);
        state = (
            a + dt / 6.0 * (k1.0 + 2.0 * k2.0 + 2.0 * k3.0 + k4.0),
            b + dt / 6.0 * (k1.1 + 2.0 * k2.1 + 2.0 * k3.1 + k4.1),
        );
        wave.push((k as f64 * dt, state.1));
    }
    Ok(wave)
}

/// Last time at which the output lies more than `epsilon` from `v0`
pub fn settle_time(lp: &Loop, v0: f64, epsilon: f64) -> Result<f64, String> {
    if !(epsilon > 0.0 && epsilon < v0) {
        return Err(format!(
            "step model: the error bound {epsilon} V must lie between 0 and the step {v0} V"
        ));
    }

    // Run long enough for the slower pole, in steps that resolve the loop and stay stable on the faster
    let tau2 = 1.0 / (2.0 * PI * lp.p2_hz);
    let tau = lp.tau().max(tau2);
    let slewing = v0 / lp.slew_rate().max(1e-30);
    let t_end = 40.0 * tau + 2.0 * slewing;
    let dt = (lp.tau() / 200.0).min(tau2 / 4.0);
    let wave = response(lp, v0, dt, t_end)?;
    let last_out = wave
        .iter()
        .rposition(|&(_, v)| (v - v0).abs() > epsilon)
        .ok_or("step model: the output never left its error band")?;
    if last_out + 1 >= wave.len() {
        return Err(format!(
            "step model: the output did not settle to {epsilon} V within {t_end:.3e} s"
        ));
    }

    // Interpolate the crossing of the error band
    let (t0, v0a) = wave[last_out];
    let (t1, v1a) = wave[last_out + 1];
    let (e0, e1) = ((v0a - v0).abs() - epsilon, (v1a - v0).abs() - epsilon);
    Ok(t0 + (t1 - t0) * e0 / (e0 - e1))
}

/// Range of GBW in Hz that `required_gbw` searches
pub const GBW_SEARCH_HZ: (f64, f64) = (1.0, 1e12);

/// Least GBW that settles within `window` seconds, with the second pole at `p2_ratio` times β·GBW
pub fn required_gbw(beta: f64, v_pair: f64, p2_ratio: f64, v0: f64, epsilon: f64, window: f64) -> Result<f64, String> {
    if !(p2_ratio > 0.0 && p2_ratio.is_finite() && window > 0.0 && window.is_finite()) {
        return Err(format!(
            "step model: the pole ratio and the window must be positive and finite, not {p2_ratio} and {window} s"
        ));
    }
    let time_at = |gbw: f64| -> Result<f64, String> {
        let lp = Loop {
            beta,
            gbw_hz: gbw,
            p2_hz: p2_ratio * beta * gbw,
            v_pair,
        };
        settle_time(&lp, v0, epsilon)
    };

    // Check both ends of the range
    let (mut low, mut high) = GBW_SEARCH_HZ;
    if time_at(high)? > window {
        return Err(format!(
            "step model: no GBW up to {high:.0e} Hz settles within {window:.3e} s"
        ));
    }
    if time_at(low)? <= window {
        return Err(format!(
            "step model: a GBW of {low} Hz, the low end of the search, already settles within {window:.3e} s"
        ));
    }

    // Halve the bracket in log scale
    while high / low > 1.0005 {
        let mid = (low * high).sqrt();
        if time_at(mid)? > window {
            low = mid;
        } else {
            high = mid;
        }
    }
    Ok(high)
}

/// Ratio of the second pole to β·GBW that gives a two-pole loop `margin_deg` of phase margin
pub fn pole_ratio_for_margin(margin_deg: f64) -> Result<f64, String> {
    if !(margin_deg > 0.0 && margin_deg < 90.0) {
        return Err(format!(
            "step model: a phase margin of {margin_deg} degrees has no two-pole loop"
        ));
    }

    // With r = fc/p2 = cot(PM), β·GBW = fc sqrt(1 + r²), so p2/(β·GBW) = 1/(r sqrt(1 + r²))
    let r = 1.0 / margin_deg.to_radians().tan();
    Ok(1.0 / (r * (1.0 + r * r).sqrt()))
}
