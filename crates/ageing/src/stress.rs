use anyhow::{bail, Result};

/// Samples whose |Id| or |Isub| lies below these floors, in amperes a square of the device
/// (its m x W/L), count as no stress: idle devices and MOS capacitors then give D = 0
/// instead of 0^(1-m) x 0^m. The nfet_g5v0d10v5 at |Vgs| = |Vds| = 3.3 V gives 1.7e-4 A
/// of Id and 2.9e-9 A of Isub a square, far above both.
pub const ID_FLOOR: f64 = 1e-12;
pub const ISUB_FLOOR: f64 = 1e-18;

/// The stress rate |Id|^(1-m) |Isub|^m of one sample, zero below the floors.
pub fn rate(id: f64, isub: f64, m: f64, squares: f64) -> Result<f64> {
    if !(id.is_finite() && isub.is_finite() && m.is_finite() && squares.is_finite() && squares > 0.0) {
        bail!("a sample of Id {} A, Isub {} A at m {} over {} squares has no rate", id, isub, m, squares);
    }
    let (id, isub) = (id.abs(), isub.abs());
    if id < ID_FLOOR * squares || isub < ISUB_FLOOR * squares {
        return Ok(0.0);
    }
    Ok(id.powf(1.0 - m) * isub.powf(m))
}

/// The quasi-static mean of the stress rate over one period's samples, by the trapezoid rule
/// on the time points given.
pub fn mean_rate(time: &[f64], id: &[f64], isub: &[f64], m: f64, squares: f64) -> Result<f64> {
    if time.len() != id.len() || time.len() != isub.len() {
        bail!("{} time points for {} Id and {} Isub samples", time.len(), id.len(), isub.len());
    }
    if time.len() < 2 {
        bail!("a period needs two samples or more");
    }
    if time.iter().any(|value| !value.is_finite()) || time.windows(2).any(|two| !(two[1] > two[0])) {
        bail!("the sample times do not rise");
    }
    let rates = time.iter().enumerate().map(|(index, _)| rate(id[index], isub[index], m, squares)).collect::<Result<Vec<f64>>>()?;
    let mut area = 0.0;
    for index in 1..time.len() {
        area += 0.5 * (rates[index] + rates[index - 1]) * (time[index] - time[index - 1]);
    }
    Ok(area / (time[time.len() - 1] - time[0]))
}

/// D of one device: the duty times its mean rate over the rate at the DC reference stress.
/// A device with no stress gets 0 whatever its reference; one with stress needs a
/// reference rate above zero.
pub fn duty_weighted(device: &str, mean: f64, reference: f64, duty: f64) -> Result<f64> {
    if !(mean.is_finite() && mean >= 0.0 && duty.is_finite() && (0.0..=1.0).contains(&duty)) {
        bail!("{}: mean rate {} and duty {} give no stress", device, mean, duty);
    }
    if mean == 0.0 || duty == 0.0 {
        return Ok(0.0);
    }
    if !(reference.is_finite() && reference > 0.0) {
        bail!("{}: the DC reference stress gives a rate of {}, so its stress of {} has no scale", device, reference, mean);
    }
    Ok(duty * mean / reference)
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn an_idle_device_and_a_mos_capacitor_give_no_stress() {
        let time = [0.0, 1e-9, 2e-9];
        // idle: no current at all
        assert_eq!(mean_rate(&time, &[0.0; 3], &[0.0; 3], 3.0, 10.0).unwrap(), 0.0);
        // a MOS capacitor: currents near 1e-29 A
        assert_eq!(mean_rate(&time, &[1e-29; 3], &[1e-29; 3], 3.0, 10.0).unwrap(), 0.0);
        assert_eq!(duty_weighted("xcap", 0.0, 0.0, 0.5).unwrap(), 0.0);
    }

    #[test]
    fn the_floors_are_a_square_of_the_device_and_just_below_counts_nothing() {
        // 10 squares: the Id floor is 1e-11 A and the Isub floor 1e-17 A
        assert_eq!(rate(0.99e-11, 1e-9, 3.0, 10.0).unwrap(), 0.0);
        assert!(rate(1.01e-11, 1e-9, 3.0, 10.0).unwrap() > 0.0);
        assert_eq!(rate(1e-3, 0.99e-17, 3.0, 10.0).unwrap(), 0.0);
        assert!(rate(1e-3, 1.01e-17, 3.0, 10.0).unwrap() > 0.0);
        assert!(rate(f64::NAN, 1e-9, 3.0, 10.0).is_err());
        assert!(rate(1e-3, 1e-9, 3.0, 0.0).is_err());
    }

    /// A stress rate on for a quarter of the period: the mean is a quarter of the rate.
    #[test]
    fn the_mean_against_a_hand_value() {
        let time = [0.0, 1.0, 1.0 + 1e-12, 2.0, 2.0 + 1e-12, 4.0];
        let id = [1e-3, 1e-3, 1e-3, 1e-3, 1e-3, 1e-3];
        let isub = [0.0, 0.0, 2e-8, 2e-8, 0.0, 0.0];
        // (1e-3)^(1-3) (2e-8)^3 = 1e6 x 8e-24 = 8e-18
        let mean = mean_rate(&time, &id, &isub, 3.0, 1.0).unwrap();
        assert!((mean - 8e-18 / 4.0).abs() < 1e-12 * 8e-18, "{}", mean);
        // duty 0.5 against a reference of 8e-18: D = 0.5 x 0.25
        assert!((duty_weighted("x1", mean, 8e-18, 0.5).unwrap() - 0.125).abs() < 1e-12);
        assert_eq!(duty_weighted("x1", mean, 8e-18, 0.0).unwrap(), 0.0);
    }

    #[test]
    fn garbled_samples_or_a_missing_reference_fail() {
        assert!(mean_rate(&[0.0, 1.0], &[1e-3], &[1e-9, 1e-9], 3.0, 1.0).is_err());
        assert!(mean_rate(&[0.0], &[1e-3], &[1e-9], 3.0, 1.0).is_err());
        assert!(mean_rate(&[1.0, 0.0], &[1e-3, 1e-3], &[1e-9, 1e-9], 3.0, 1.0).is_err());
        assert!(mean_rate(&[0.0, 1.0], &[1e-3, f64::INFINITY], &[1e-9, 1e-9], 3.0, 1.0).is_err());
        let error = duty_weighted("xdriver", 1e-20, 0.0, 0.5).unwrap_err().to_string();
        assert!(error.starts_with("xdriver:"), "{}", error);
        assert!(duty_weighted("x1", 1e-20, 1e-18, 1.5).is_err());
        assert!(duty_weighted("x1", -1e-20, 1e-18, 0.5).is_err());
    }
}
