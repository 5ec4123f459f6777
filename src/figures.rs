// Error figures and limits

/// I-V limit of the figure table: 5 %, or 10 uA where the current is smaller.
pub const IV_LIMIT_PCT: f64 = 5.0;
pub const IV_FLOOR_AMPS: f64 = 10e-6;
pub const CCOMP_LIMIT_PCT: f64 = 5.0;

/// Error of a current as a share of the reference, with the floor folded in:
/// a value at or under IV_LIMIT_PCT meets 5 % or 10 uA, whichever is larger.
pub fn iv_error_pct(reference: f64, value: f64) -> f64 {
    let scale = reference.abs().max(IV_FLOOR_AMPS * 100.0 / IV_LIMIT_PCT);
    100.0 * (value - reference).abs() / scale
}

/// Mean over equally spaced biases, by the trapezoid rule.
pub fn swing_mean(values: &[f64]) -> f64 {
    let n = values.len();
    if n == 1 {
        return values[0];
    }
    let inner: f64 = values[1..n - 1].iter().sum();
    (inner + (values[0] + values[n - 1]) / 2.0) / (n - 1) as f64
}

pub fn relative_error_pct(reference: f64, value: f64) -> f64 {
    if reference == 0.0 {
        return if value == 0.0 { 0.0 } else { f64::INFINITY };
    }
    100.0 * (value - reference).abs() / reference.abs()
}

/// The worst of a set of figures, with the index where it stands.
pub fn worst(values: &[f64]) -> Option<(usize, f64)> {
    let mut found: Option<(usize, f64)> = None;
    for (index, &value) in values.iter().enumerate() {
        if value.is_nan() {
            return Some((index, f64::NAN));
        }
        if found.map_or(true, |(_, best)| value > best) {
            found = Some((index, value));
        }
    }
    found
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn floor_and_share() {
        println!("iv error: 5 % of a large current, 10 uA of a small one");
        assert!((iv_error_pct(1e-3, 1.05e-3) - 5.0).abs() < 1e-9);
        assert!((iv_error_pct(1e-6, 11e-6) - 5.0).abs() < 1e-9);
        assert!(iv_error_pct(-1e-3, -1.0501e-3) > IV_LIMIT_PCT);
        assert!(iv_error_pct(0.0, 10.01e-6) > IV_LIMIT_PCT);
        assert!(iv_error_pct(0.0, 9.99e-6) <= IV_LIMIT_PCT);
    }

    #[test]
    fn worst_in_both_orders() {
        println!("worst-of picks the larger value whichever comes first");
        assert_eq!(worst(&[1.0, 3.0]), Some((1, 3.0)));
        assert_eq!(worst(&[3.0, 1.0]), Some((0, 3.0)));
        assert!(worst(&[1.0, f64::NAN]).unwrap().1.is_nan());
        assert_eq!(worst(&[]), None);
    }
}
