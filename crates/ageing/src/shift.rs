use anyhow::{bail, Result};

use crate::input::ModelAgeing;

/// The gate shift of one device and the two terms it is the larger of.
#[derive(Clone, Copy, Debug, PartialEq, serde::Serialize, serde::Deserialize)]
pub struct Shift {
    /// Threshold shift, A_vth (D t)^n_vth (V).
    pub vth: f64,
    /// Relative drain-current loss, A_id (D t)^n_id.
    pub loss: f64,
    /// The loss as a gate shift, loss x Id0 / gm0 (V).
    pub vg: f64,
    /// The gate source: the larger of `vth` and `vg`, never their sum, because the measured
    /// loss already holds the threshold shift's part.
    pub dv: f64,
}

/// The shift after a stress product `stress` (duty-weighted years at the DC reference
/// stress), with the fresh device's Id0 and gm0 at |Vgs| = |Vds| = its supply. A non-finite
/// or negative result fails with the device's name.
pub fn shift(device: &str, figures: &ModelAgeing, stress: f64, id0: f64, gm0: f64) -> Result<Shift> {
    if !(stress.is_finite() && stress >= 0.0) {
        bail!("{}: stress product {} is not a non-negative number", device, stress);
    }
    let vth = figures.vth_a * stress.powf(figures.vth_n);
    let loss = figures.id_a * stress.powf(figures.id_n);
    // a device that has lost all its current is past what a gate shift of the linear
    // conversion can stand for (a probe input gave 104 percent, doc/results.md, age-input-1)
    if loss >= 1.0 {
        bail!("{}: current loss {:.1} percent after a stress product of {} years is not below 100 percent", device, 100.0 * loss, stress);
    }
    let vg = if loss == 0.0 {
        0.0
    } else {
        if !(id0.is_finite() && gm0.is_finite() && id0 > 0.0 && gm0 > 0.0) {
            bail!("{}: Id0 {} A and gm0 {} S give no gate shift", device, id0, gm0);
        }
        loss * id0 / gm0
    };
    let dv = vth.max(vg);
    for (what, value) in [("threshold shift", vth), ("current loss", loss), ("gate shift", vg), ("gate source", dv)] {
        if !(value.is_finite() && value >= 0.0) {
            bail!("{}: {} came out as {}", device, what, value);
        }
    }
    Ok(Shift { vth, loss, vg, dv })
}

#[cfg(test)]
mod tests {
    use super::*;

    fn figures(vth_a: f64, id_a: f64) -> ModelAgeing {
        ModelAgeing { vth_a, vth_n: 0.5, id_a, id_n: 0.25, m: 3.0, reference_vgs: 0.9, reference_vds: 3.3, duty: 0.5, supply: "io".into() }
    }

    #[test]
    fn the_larger_term_stands_in_either_order() {
        // stress 4: vth = 0.01 x 2 = 0.02 V; loss = 0.04 x sqrt(2) = 0.0566, vg = loss x 1 mA / 2 mS
        let both = shift("x1", &figures(0.01, 0.04), 4.0, 1e-3, 2e-3).unwrap();
        assert!((both.vth - 0.02).abs() < 1e-15);
        assert!((both.vg - 0.04 * 2f64.sqrt() * 0.5).abs() < 1e-15);
        assert_eq!(both.dv, both.vg);
        // the same with the threshold term the larger
        let threshold = shift("x1", &figures(0.05, 0.04), 4.0, 1e-3, 2e-3).unwrap();
        assert_eq!(threshold.dv, threshold.vth);
        assert!(threshold.dv < threshold.vth + threshold.vg, "never the sum");
    }

    #[test]
    fn each_term_alone() {
        let only_vth = shift("x1", &figures(0.01, 0.0), 4.0, 1e-3, 2e-3).unwrap();
        assert_eq!((only_vth.loss, only_vth.vg, only_vth.dv), (0.0, 0.0, only_vth.vth));
        let only_loss = shift("x1", &figures(0.0, 0.04), 4.0, 1e-3, 2e-3).unwrap();
        assert_eq!((only_loss.vth, only_loss.dv), (0.0, only_loss.vg));
        let unstressed = shift("x1", &figures(0.01, 0.04), 0.0, 1e-3, 2e-3).unwrap();
        assert_eq!(unstressed.dv, 0.0);
    }

    #[test]
    fn a_loss_of_all_the_current_fails_with_the_device() {
        // loss = 0.5 x stress^0.25: 0.9999 just below stress 16, 1.0 at 16
        let below = shift("xpredriver", &figures(0.01, 0.5), 15.99, 1e-3, 2e-3).unwrap();
        assert!(below.loss < 1.0 && below.loss > 0.999);
        let error = shift("xpredriver", &figures(0.01, 0.5), 16.0, 1e-3, 2e-3).unwrap_err().to_string();
        assert!(error.starts_with("xpredriver:") && error.contains("not below 100 percent"), "{}", error);
    }

    #[test]
    fn a_bad_stress_or_device_figure_fails_with_the_device() {
        for (stress, id0, gm0) in [(f64::NAN, 1e-3, 2e-3), (-1.0, 1e-3, 2e-3), (4.0, 0.0, 2e-3), (4.0, 1e-3, -2e-3), (f64::INFINITY, 1e-3, 2e-3)] {
            let error = shift("xdriver", &figures(0.01, 0.04), stress, id0, gm0).unwrap_err().to_string();
            assert!(error.starts_with("xdriver:"), "{}", error);
        }
    }
}
