// POD basis and DEIM

use anyhow::{Context, Result, bail, ensure};
use nalgebra::{DMatrix, DVector, SVD};

use crate::table::{bound, error_in_bounds};

// Bound the SVD iterations so that a bad matrix fails instead of hanging
const SVD_ITERATIONS: usize = 10_000;

// A DEIM residual below this share of its basis vector counts as zero
const RESIDUAL_FLOOR: f64 = 1e-10;

/// Left singular vectors and singular values, largest first.
#[derive(Clone, Debug)]
pub struct Svd {
    pub u: DMatrix<f64>,
    pub singular: Vec<f64>,
}

/// Order picked by leave-one-out, with the worst error (in bounds) at every order tried.
#[derive(Clone, Debug, PartialEq)]
pub struct OrderChoice {
    pub k: usize,
    pub worst_by_k: Vec<f64>,
    pub met: bool,
}

/// Bound of every row at one reference column, in ns.
pub fn tolerances(x: &DMatrix<f64>, reference_column: usize) -> Vec<f64> {
    x.column(reference_column)
        .iter()
        .map(|&value| bound(value))
        .collect()
}

/// Snapshot matrix with every row divided by its tolerance.
pub fn scale_rows(x: &DMatrix<f64>, tol: &[f64]) -> DMatrix<f64> {
    assert_eq!(tol.len(), x.nrows(), "one tolerance per row is needed");
    DMatrix::from_fn(x.nrows(), x.ncols(), |row, column| {
        x[(row, column)] / tol[row]
    })
}

/// Thin SVD with the singular values sorted in descending order.
pub fn svd(xs: &DMatrix<f64>) -> Result<Svd> {
    ensure!(!xs.is_empty(), "cannot decompose an empty matrix");
    ensure!(
        xs.iter().all(|value| value.is_finite()),
        "matrix holds a value that is not finite"
    );

    // Decompose
    let decomposition =
        SVD::try_new_unordered(xs.clone(), true, false, 5.0 * f64::EPSILON, SVD_ITERATIONS)
            .context("SVD did not converge")?;
    let u = decomposition
        .u
        .context("SVD returned no left singular vectors")?;
    let values = decomposition.singular_values;

    // Sort largest first
    let mut order: Vec<usize> = (0..values.len()).collect();
    order.sort_by(|&a, &b| values[b].total_cmp(&values[a]));
    let singular = order.iter().map(|&i| values[i]).collect();
    let u = DMatrix::from_fn(u.nrows(), order.len(), |row, column| {
        u[(row, order[column])]
    });
    Ok(Svd { u, singular })
}

/// Share of the squared singular values kept by the first k.
pub fn energy_kept(singular: &[f64], k: usize) -> Result<f64> {
    ensure!(
        k >= 1 && k <= singular.len(),
        "order {k} is outside 1 to {}",
        singular.len()
    );
    let total: f64 = singular.iter().map(|s| s * s).sum();
    ensure!(total > 0.0 && total.is_finite(), "total energy is {total}");
    let kept: f64 = singular[..k].iter().map(|s| s * s).sum();
    Ok(kept / total)
}

/// DEIM row indices, one per basis vector, picked greedily.
pub fn deim(u: &DMatrix<f64>) -> Result<Vec<usize>> {
    let (rows, columns) = u.shape();
    ensure!(rows > 0 && columns > 0, "basis is empty");
    ensure!(
        columns <= rows,
        "{columns} basis vectors exceed {rows} rows"
    );
    ensure!(
        u.iter().all(|value| value.is_finite()),
        "basis holds a value that is not finite"
    );

    // Pick first index
    let first = u.column(0).clone_owned();
    let (index, peak) = largest_magnitude(&first);
    ensure!(peak > 0.0, "basis vector 1 is zero");
    let mut indices = vec![index];

    for l in 1..columns {
        let previous = u.columns(0, l);
        let column = u.column(l);

        // Fit the sampled rows
        let sampled_basis = previous.select_rows(indices.iter());
        let sampled_column = column.select_rows(indices.iter());
        let coefficients = sampled_basis
            .lu()
            .solve(&sampled_column)
            .with_context(|| format!("sampled basis is singular at vector {}", l + 1))?;

        // Pick largest residual
        let residual = column - previous * coefficients;
        let (index, peak) = largest_magnitude(&residual);
        let (_, scale) = largest_magnitude(&column.clone_owned());
        ensure!(
            peak > RESIDUAL_FLOOR * scale,
            "DEIM residual of basis vector {} is zero",
            l + 1
        );
        ensure!(
            !indices.contains(&index),
            "DEIM picked row {index} twice at basis vector {}",
            l + 1
        );
        indices.push(index);
    }
    Ok(indices)
}

/// Spectral norm of the inverse of the sampled basis.
pub fn amplification(u: &DMatrix<f64>, indices: &[usize]) -> Result<f64> {
    let square = sampled_rows(u, indices)?;
    let values = SVD::try_new_unordered(square, false, false, 5.0 * f64::EPSILON, SVD_ITERATIONS)
        .context("SVD of the sampled basis did not converge")?
        .singular_values;
    let largest = values.max();
    let smallest = values.min();

    // Treat a rounding-sized singular value as zero
    ensure!(
        smallest > largest * indices.len() as f64 * f64::EPSILON,
        "sampled basis is singular"
    );
    Ok(1.0 / smallest)
}

/// Full vector rebuilt from its values at the DEIM rows.
pub fn reconstruct(u: &DMatrix<f64>, indices: &[usize], sampled: &[f64]) -> Result<DVector<f64>> {
    let square = sampled_rows(u, indices)?;
    ensure!(
        sampled.len() == indices.len(),
        "{} sampled values for {} indices",
        sampled.len(),
        indices.len()
    );
    ensure!(
        sampled.iter().all(|value| value.is_finite()),
        "sampled value is not finite"
    );

    // Solve for coefficients
    let coefficients = square
        .lu()
        .solve(&DVector::from_column_slice(sampled))
        .context("sampled basis is singular")?;
    ensure!(
        coefficients.iter().all(|value| value.is_finite()),
        "sampled basis is singular"
    );

    Ok(u * coefficients)
}

/// Smallest order whose leave-one-out error over the interior columns stays within a share of the bound.
pub fn choose_order(
    x: &DMatrix<f64>,
    tol: &[f64],
    interior: &[usize],
    max_k: usize,
    share: f64,
) -> Result<OrderChoice> {
    let (rows, columns) = x.shape();

    // Check inputs
    ensure!(
        rows > 0 && columns >= 2,
        "need rows and at least 2 columns, got {rows} by {columns}"
    );
    ensure!(
        x.iter().all(|value| value.is_finite()),
        "snapshot matrix holds a value that is not finite"
    );
    ensure!(
        tol.len() == rows,
        "{} tolerances for {rows} rows",
        tol.len()
    );
    ensure!(
        tol.iter().all(|t| t.is_finite() && *t > 0.0),
        "tolerance is not positive and finite"
    );
    ensure!(!interior.is_empty(), "no interior columns");
    if let Some(column) = interior.iter().find(|&&column| column >= columns) {
        bail!("interior column {column} is outside {columns} columns");
    }
    ensure!(max_k >= 1, "maximum order must be at least 1");
    ensure!(!share.is_nan(), "share is not a number");

    let orders = max_k.min(columns - 1).min(rows);
    let scaled = scale_rows(x, tol);
    let mut worst_by_k = vec![0.0_f64; orders];

    for &column in interior {
        // Build basis without this column
        let training = scaled.clone().remove_column(column);
        let basis = svd(&training)?.u;

        for k in 1..=orders {
            // Rebuild the left-out column
            let u = basis.columns(0, k).clone_owned();
            let indices = deim(&u)?;
            let sampled: Vec<f64> = indices.iter().map(|&row| scaled[(row, column)]).collect();
            let estimate = reconstruct(&u, &indices, &sampled)?;

            // Measure off the DEIM rows
            let worst = (0..rows)
                .filter(|row| !indices.contains(row))
                .map(|row| error_in_bounds(estimate[row] * tol[row], x[(row, column)]))
                .fold(0.0, f64::max);
            worst_by_k[k - 1] = worst_by_k[k - 1].max(worst);
        }
    }

    let choice = match worst_by_k.iter().position(|&worst| worst <= share) {
        Some(position) => OrderChoice {
            k: position + 1,
            worst_by_k,
            met: true,
        },
        None => OrderChoice {
            k: orders,
            worst_by_k,
            met: false,
        },
    };
    Ok(choice)
}

/// Row and magnitude of the largest entry, the lowest row on ties.
fn largest_magnitude(vector: &DVector<f64>) -> (usize, f64) {
    let mut best = (0, vector[0].abs());
    for (row, value) in vector.iter().enumerate().skip(1) {
        if value.abs() > best.1 {
            best = (row, value.abs());
        }
    }
    best
}

/// Basis rows at the indices, checked to be distinct and one per basis vector.
fn sampled_rows(u: &DMatrix<f64>, indices: &[usize]) -> Result<DMatrix<f64>> {
    ensure!(
        !indices.is_empty() && indices.len() == u.ncols(),
        "{} indices for {} basis vectors",
        indices.len(),
        u.ncols()
    );
    for (position, &index) in indices.iter().enumerate() {
        ensure!(
            index < u.nrows(),
            "index {index} is outside {} rows",
            u.nrows()
        );
        ensure!(
            !indices[..position].contains(&index),
            "index {index} is repeated"
        );
    }
    ensure!(
        u.iter().all(|value| value.is_finite()),
        "basis holds a value that is not finite"
    );
    Ok(u.select_rows(indices.iter()))
}

#[cfg(test)]
mod tests {
    use super::*;

    fn close(a: f64, b: f64) -> bool {
        (a - b).abs() <= 1e-12
    }

    fn hand_basis() -> DMatrix<f64> {
        DMatrix::from_row_slice(4, 2, &[1.0, 1.0, -3.0, 3.0, 2.0, 1.0, 0.0, 2.0])
    }

    // Columns v, v + d, 3v, d with d orthogonal to v and every bound at 0.002 ns
    fn orthogonal_snapshots() -> DMatrix<f64> {
        let v = [0.02, 0.01, 0.005];
        let d = [0.0, 0.0011, -0.0022];
        DMatrix::from_fn(3, 4, |row, column| match column {
            0 => v[row],
            1 => v[row] + d[row],
            2 => 3.0 * v[row],
            _ => d[row],
        })
    }

    #[test]
    fn tolerances_use_reference_column() {
        let x = DMatrix::from_row_slice(3, 2, &[9.0, 0.1, 9.0, -0.3, 9.0, 0.01]);
        let tol = tolerances(&x, 1);
        assert!(close(tol[0], 0.005) && close(tol[1], 0.015) && close(tol[2], 0.002));

        let scaled = scale_rows(&x, &tol);
        assert!(close(scaled[(1, 1)], -20.0) && close(scaled[(2, 0)], 4500.0));
    }

    #[test]
    #[should_panic]
    fn scale_rows_rejects_short_tolerances() {
        scale_rows(&DMatrix::zeros(3, 2), &[1.0, 1.0]);
    }

    #[test]
    fn energy_kept_of_diagonal_matrix() {
        // Singular values 3 and 1
        let x = DMatrix::from_row_slice(3, 2, &[3.0, 0.0, 0.0, 1.0, 0.0, 0.0]);
        let decomposition = svd(&x).unwrap();
        assert!(close(energy_kept(&decomposition.singular, 1).unwrap(), 0.9));
        assert!(close(energy_kept(&decomposition.singular, 2).unwrap(), 1.0));
    }

    #[test]
    fn energy_kept_of_coupled_matrix() {
        // X^T X = [[1, 2], [2, 5]] has eigenvalues 3 + 2 sqrt 2 and 3 - 2 sqrt 2
        let x = DMatrix::from_row_slice(3, 2, &[1.0, 2.0, 0.0, 1.0, 0.0, 0.0]);
        let decomposition = svd(&x).unwrap();
        let root = 2.0 * 2.0_f64.sqrt();
        assert!(close(decomposition.singular[0], (3.0 + root).sqrt()));
        assert!(close(decomposition.singular[1], (3.0 - root).sqrt()));
        let energy = energy_kept(&decomposition.singular, 1).unwrap();
        assert!(close(energy, (3.0 + root) / 6.0), "{energy}");
    }

    #[test]
    fn energy_kept_rejects_bad_order() {
        assert!(energy_kept(&[3.0, 1.0], 0).is_err());
        assert!(energy_kept(&[3.0, 1.0], 3).is_err());
        assert!(energy_kept(&[0.0, 0.0], 1).is_err());
    }

    #[test]
    fn svd_sorts_descending() {
        let x = DMatrix::from_row_slice(
            4,
            3,
            &[1.0, 0.0, 0.0, 0.0, 5.0, 0.0, 0.0, 0.0, 3.0, 0.0, 0.0, 0.0],
        );
        let decomposition = svd(&x).unwrap();
        assert_eq!(decomposition.u.shape(), (4, 3));
        assert!(close(decomposition.singular[0], 5.0));
        assert!(close(decomposition.singular[1], 3.0));
        assert!(close(decomposition.singular[2], 1.0));
        assert!(close(decomposition.u[(1, 0)].abs(), 1.0));
        assert!(close(decomposition.u[(2, 1)].abs(), 1.0));
        assert!(close(decomposition.u[(0, 2)].abs(), 1.0));
    }

    #[test]
    fn svd_columns_follow_their_values() {
        let x = DMatrix::from_row_slice(
            4,
            3,
            &[
                0.3, 2.0, -1.0, 1.5, 0.2, 0.7, -0.4, 1.1, 3.0, 0.9, -2.2, 0.5,
            ],
        );
        let decomposition = svd(&x).unwrap();
        let projected = decomposition.u.transpose() * &x;
        for i in 0..3 {
            if i > 0 {
                assert!(decomposition.singular[i - 1] >= decomposition.singular[i]);
            }
            assert!((projected.row(i).norm() - decomposition.singular[i]).abs() < 1e-10);
        }
    }

    #[test]
    fn svd_rejects_garbled_matrix() {
        let mut x = DMatrix::from_element(3, 2, 1.0);
        x[(1, 1)] = f64::NAN;
        assert!(svd(&x).is_err());
        x[(1, 1)] = f64::INFINITY;
        assert!(svd(&x).is_err());
        assert!(svd(&DMatrix::zeros(0, 0)).is_err());
    }

    #[test]
    fn amplification_of_hand_basis() {
        // Rows 1 and 2 give [[2, 1], [0, 3]], whose Gram matrix has eigenvalues 7 +- sqrt 13
        let u = DMatrix::from_row_slice(3, 2, &[1.0, 0.0, 2.0, 1.0, 0.0, 3.0]);
        let value = amplification(&u, &[1, 2]).unwrap();
        assert!(
            close(value, 1.0 / (7.0 - 13.0_f64.sqrt()).sqrt()),
            "{value}"
        );
    }

    #[test]
    fn a_singular_value_at_the_rounding_limit_is_zero_and_one_just_above_it_is_not() {
        // Two sampled rows of a diagonal basis have singular values 1 and d. The limit is
        // 1 * 2 rows * epsilon, so d = 2 epsilon is singular and d = 3 epsilon gives 1 / d.
        let eps = f64::EPSILON;
        let at = DMatrix::from_row_slice(2, 2, &[1.0, 0.0, 0.0, 2.0 * eps]);
        let err = amplification(&at, &[0, 1]).unwrap_err().to_string();
        assert!(err.contains("singular"), "{err}");
        let above = DMatrix::from_row_slice(2, 2, &[1.0, 0.0, 0.0, 3.0 * eps]);
        let value = amplification(&above, &[0, 1]).unwrap();
        assert!((value * 3.0 * eps - 1.0).abs() < 1e-12, "{value}");
    }

    #[test]
    fn amplification_rejects_singular_rows() {
        let u = DMatrix::from_row_slice(3, 2, &[1.0, 2.0, 2.0, 4.0, 0.0, 3.0]);
        assert!(amplification(&u, &[0, 1]).is_err());
        assert!(amplification(&u, &[2, 2]).is_err());
        assert!(amplification(&u, &[0, 3]).is_err());
        assert!(amplification(&u, &[0]).is_err());
    }

    #[test]
    fn deim_of_hand_basis() {
        // Row 1 first, then c = -1 and r = (2, 0, 3, 2)
        assert_eq!(deim(&hand_basis()).unwrap(), vec![1, 2]);
    }

    #[test]
    fn deim_breaks_ties_to_lowest_row() {
        let single = DMatrix::from_column_slice(3, 1, &[2.0, -2.0, 1.0]);
        assert_eq!(deim(&single).unwrap(), vec![0]);

        // Residual (2, 0, -0.5, 2) ties rows 0 and 3
        let pair = DMatrix::from_row_slice(4, 2, &[1.0, 1.0, -3.0, 3.0, 2.0, -2.5, 0.0, 2.0]);
        assert_eq!(deim(&pair).unwrap(), vec![1, 0]);
    }

    #[test]
    fn deim_ignores_signs() {
        let u = hand_basis();
        let indices = deim(&u).unwrap();
        let reference = amplification(&u, &indices).unwrap();

        let negated = -u.clone();
        let mut half_negated = u.clone();
        half_negated.column_mut(1).neg_mut();
        for basis in [negated, half_negated] {
            assert_eq!(deim(&basis).unwrap(), indices);
            assert!(close(amplification(&basis, &indices).unwrap(), reference));
        }
    }

    #[test]
    fn deim_rejects_degenerate_basis() {
        assert!(deim(&DMatrix::zeros(3, 1)).is_err());

        let mut zero_second = hand_basis();
        zero_second.column_mut(1).fill(0.0);
        assert!(deim(&zero_second).is_err());

        let mut repeated = hand_basis();
        let first = repeated.column(0).clone_owned();
        repeated.set_column(1, &(2.0 * first));
        assert!(deim(&repeated).is_err());

        let mut garbled = hand_basis();
        garbled[(2, 0)] = f64::NAN;
        assert!(deim(&garbled).is_err());

        assert!(deim(&DMatrix::from_element(1, 2, 1.0)).is_err());
    }

    #[test]
    fn deim_residual_floor_scales_with_the_vector() {
        // Second vector 1e6 times the first plus a step at row 2, floor 1e-10 * 2e6 = 2e-4
        let basis = |step: f64| DMatrix::from_row_slice(3, 2, &[2.0, 2e6, 1.0, 1e6, 0.0, step]);
        assert!(deim(&basis(1e-4)).is_err());
        assert_eq!(deim(&basis(4e-4)).unwrap(), vec![0, 2]);
    }

    #[test]
    fn reconstruct_solves_sampled_basis() {
        // [[2, 1], [0, 3]] c = (5, 6) gives c = (1.5, 2)
        let u = DMatrix::from_row_slice(4, 2, &[1.0, 0.0, 2.0, 1.0, 0.0, 3.0, 1.0, 1.0]);
        let full = reconstruct(&u, &[1, 2], &[5.0, 6.0]).unwrap();
        let expected = [1.5, 5.0, 6.0, 3.5];
        for (value, hand) in full.iter().zip(expected) {
            assert!(close(*value, hand), "{value} against {hand}");
        }

        // Skip the solve to show it matters
        let skipped = &u * DVector::from_column_slice(&[5.0, 6.0]);
        assert!((skipped - full).norm() > 1.0);
    }

    #[test]
    fn reconstruct_rejects_mismatched_lengths() {
        let u = hand_basis();
        assert!(reconstruct(&u, &[1, 2], &[5.0]).is_err());
        assert!(reconstruct(&u, &[1], &[5.0]).is_err());
        assert!(reconstruct(&u, &[1, 2, 3], &[5.0, 6.0, 7.0]).is_err());
        assert!(reconstruct(&u, &[1, 1], &[5.0, 6.0]).is_err());
        assert!(reconstruct(&u, &[1, 2], &[5.0, f64::NAN]).is_err());
    }

    #[test]
    fn choose_order_steps_past_share() {
        // Order 1 rebuilds column 1 as v, off by 0.0011 and 0.0022 ns, so 0.55 and 1.1 bounds
        let x = orthogonal_snapshots();
        let tol = tolerances(&x, 0);
        let choice = choose_order(&x, &tol, &[1], 2, 1.1 - 1e-6).unwrap();
        assert_eq!(choice.k, 2);
        assert!(choice.met);
        assert!(
            (choice.worst_by_k[0] - 1.1).abs() < 1e-9,
            "{:?}",
            choice.worst_by_k
        );
        assert!(choice.worst_by_k[1] < 1e-9, "{:?}", choice.worst_by_k);
    }

    #[test]
    fn choose_order_stops_just_inside_share() {
        let x = orthogonal_snapshots();
        let tol = tolerances(&x, 0);
        let choice = choose_order(&x, &tol, &[1], 2, 1.1 + 1e-6).unwrap();
        assert_eq!(choice.k, 1);
        assert!(choice.met);
    }

    #[test]
    fn choose_order_reports_unmet_share() {
        let x = orthogonal_snapshots();
        let tol = tolerances(&x, 0);
        let choice = choose_order(&x, &tol, &[1], 1, 1.1 - 1e-6).unwrap();
        assert_eq!(choice.k, 1);
        assert!(!choice.met);
        assert_eq!(choice.worst_by_k.len(), 1);
    }

    #[test]
    fn choose_order_caps_order_at_columns_and_rows() {
        let x = orthogonal_snapshots();
        let tol = tolerances(&x, 0);
        let choice = choose_order(&x, &tol, &[1], 10, 0.0).unwrap();
        assert_eq!(choice.worst_by_k.len(), 3);
    }

    #[test]
    fn choose_order_finds_perturbed_rank_two() {
        let v = [0.30, 0.25, 0.20, 0.50, 0.12, 0.40];
        let w = [0.05, -0.02, 0.08, 0.01, 0.03, -0.04];
        let x = DMatrix::from_fn(6, 8, |row, column| {
            let j = column as f64;
            let noise = 1e-9 * ((row * 7 + column * 3) as f64).sin();
            (1.0 + 0.5 * j) * v[row] + (j - 3.5) * w[row] + noise
        });
        let tol = tolerances(&x, 3);
        let interior: Vec<usize> = (1..7).collect();
        let choice = choose_order(&x, &tol, &interior, 4, 0.01).unwrap();
        assert_eq!(choice.k, 2, "{:?}", choice.worst_by_k);
        assert!(choice.met);
        assert!(choice.worst_by_k[0] > 0.01);
    }

    // Column 1 left out is rebuilt from row 0 as (2, 0) against (2, 0.001), an error of 0.001 / 0.002 = 0.5 bounds
    fn two_columns() -> DMatrix<f64> {
        DMatrix::from_row_slice(2, 2, &[1.0, 2.0, 0.0, 0.001])
    }

    #[test]
    fn choose_order_meets_share_exactly() {
        let choice = choose_order(&two_columns(), &[1.0, 1.0], &[1], 1, 0.5).unwrap();
        assert_eq!(choice.worst_by_k, [0.5]);
        assert!(choice.met);
        let choice = choose_order(&two_columns(), &[1.0, 1.0], &[1], 1, 0.5 - 1e-9).unwrap();
        assert!(!choice.met);
    }

    #[test]
    fn choose_order_needs_two_columns() {
        assert!(choose_order(&two_columns(), &[1.0, 1.0], &[1], 1, 0.5).is_ok());
        let one = DMatrix::from_row_slice(2, 1, &[1.0, 0.0]);
        let message = choose_order(&one, &[1.0, 1.0], &[0], 1, 0.5).unwrap_err().to_string();
        assert!(message.contains("at least 2 columns"), "{message}");
    }

    #[test]
    fn choose_order_rejects_garbled_inputs() {
        let x = orthogonal_snapshots();
        let tol = tolerances(&x, 0);
        assert!(choose_order(&x, &tol, &[], 2, 0.5).is_err());
        assert!(choose_order(&x, &tol, &[4], 2, 0.5).is_err());
        assert!(choose_order(&x, &tol[..2], &[1], 2, 0.5).is_err());
        assert!(choose_order(&x, &tol, &[1], 0, 0.5).is_err());

        let mut garbled = x.clone();
        garbled[(2, 3)] = f64::NAN;
        assert!(choose_order(&garbled, &tol, &[1], 2, 0.5).is_err());
    }
}
