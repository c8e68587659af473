/// Grid points that one interpolation uses: at most four neighbours of x, all inside one bin.
#[derive(Debug, Clone, PartialEq)]
pub struct Axis {
    pub first: usize,
    pub xs: Vec<f64>, // coordinates of the points used, in the axis's own variable
    pub x: f64,
}

impl Axis {
    pub fn indices(&self) -> std::ops::Range<usize> {
        self.first..self.first + self.xs.len()
    }
}

/// Points of `grid` (rising) for x, which the caller has checked lies inside it.
/// `bins` are the grid indices at which a new bin of the kit begins: a stencil stays inside
/// one bin, and the segment that ends on a bin's first point joins the two bins by its ends
/// alone. `map` is the variable in which the points are blended.
pub fn axis(grid: &[f64], bins: &[usize], x: f64, map: fn(f64) -> f64) -> Axis {
    let last = grid.len() - 1;
    if let Some(node) = grid.iter().position(|value| *value == x) {
        return Axis { first: node, xs: vec![map(x)], x: map(x) };
    }
    // segment [j, j + 1] that holds x
    let j = grid.partition_point(|value| *value <= x).saturating_sub(1).min(last.saturating_sub(1));
    let (low, high) = if bins.contains(&(j + 1)) {
        (j, j + 1)
    } else {
        let low = bins.iter().copied().filter(|start| *start <= j).max().unwrap_or(0);
        let high = bins.iter().copied().filter(|start| *start > j + 1).map(|start| start - 1).min().unwrap_or(last);
        (low, high)
    };
    let count = (high - low + 1).min(4);
    let first = (j.saturating_sub(1)).clamp(low, high + 1 - count);
    Axis { first, xs: grid[first..first + count].iter().map(|value| map(*value)).collect(), x: map(x) }
}

pub fn identity(x: f64) -> f64 {
    x
}

pub fn reciprocal(x: f64) -> f64 {
    1.0 / x
}

/// The polynomial through (xs, ys), at x.
pub fn lagrange(xs: &[f64], ys: &[f64], x: f64) -> f64 {
    let mut sum = 0.0;
    for (i, (xi, yi)) in xs.iter().zip(ys).enumerate() {
        let mut term = *yi;
        for (k, xk) in xs.iter().enumerate() {
            if k != i {
                term *= (x - xk) / (xi - xk);
            }
        }
        sum += term;
    }
    sum
}

/// Lagrange on the logarithm where every value is positive, which follows
/// both the exponential of weak inversion and the square law; on the values otherwise.
pub fn blend(xs: &[f64], ys: &[f64], x: f64) -> f64 {
    if ys.len() == 1 {
        return ys[0];
    }
    if ys.iter().all(|y| *y > 0.0) {
        let logs: Vec<f64> = ys.iter().map(|y| y.ln()).collect();
        lagrange(xs, &logs, x).exp()
    } else {
        lagrange(xs, ys, x)
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn a_node_uses_itself_alone() {
        let grid = [0.0, 1.0, 2.0, 3.0, 4.0];
        let found = axis(&grid, &[], 2.0, identity);
        assert_eq!((found.first, found.xs.len()), (2, 1));
    }

    #[test]
    fn four_neighbours_inside_the_grid() {
        let grid = [0.0, 1.0, 2.0, 3.0, 4.0, 5.0];
        assert_eq!(axis(&grid, &[], 2.5, identity).indices(), 1..5);
        assert_eq!(axis(&grid, &[], 0.5, identity).indices(), 0..4);
        assert_eq!(axis(&grid, &[], 4.5, identity).indices(), 2..6);
        assert_eq!(axis(&[0.0, 1.0], &[], 0.5, identity).indices(), 0..2);
    }

    #[test]
    fn a_bin_edge_is_not_crossed() {
        // bins 1 1.5 2 2.995 | 3 4 5 6 6.995 | 7 8: new bins begin at indices 4 and 9
        let grid = [1.0, 1.5, 2.0, 2.995, 3.0, 4.0, 5.0, 6.0, 6.995, 7.0, 8.0];
        let bins = [4, 9];
        assert_eq!(axis(&grid, &bins, 2.5, reciprocal).indices(), 0..4);
        assert_eq!(axis(&grid, &bins, 1.2, reciprocal).indices(), 0..4);
        assert_eq!(axis(&grid, &bins, 3.5, reciprocal).indices(), 4..8);
        assert_eq!(axis(&grid, &bins, 5.5, reciprocal).indices(), 5..9);
        assert_eq!(axis(&grid, &bins, 6.5, reciprocal).indices(), 5..9);
        assert_eq!(axis(&grid, &bins, 7.5, reciprocal).indices(), 9..11);
        // between a bin's last point and the next bin's first, the two ends alone
        assert_eq!(axis(&grid, &bins, 2.9975, reciprocal).indices(), 3..5);
        assert_eq!(axis(&grid, &bins, 6.999, reciprocal).indices(), 8..10);
        let inverse = axis(&grid, &bins, 7.5, reciprocal);
        assert_eq!(inverse.xs, vec![1.0 / 7.0, 1.0 / 8.0]);
    }

    #[test]
    fn cubic_and_exponential_are_exact() {
        // a cubic through four points is itself; an exponential is exact on its logarithm
        let xs = [0.0, 1.0, 2.0, 3.0];
        let cubic = |x: f64| 2.0 - x + 0.5 * x * x - 0.25 * x * x * x;
        let ys: Vec<f64> = xs.iter().map(|x| cubic(*x)).collect();
        assert!((lagrange(&xs, &ys, 1.7) - cubic(1.7)).abs() < 1e-12);
        let ys: Vec<f64> = xs.iter().map(|x| 1e-9 * (x / 0.035f64).exp()).collect();
        let value = blend(&xs, &ys, 1.3);
        assert!((value / (1e-9 * (1.3f64 / 0.035).exp()) - 1.0).abs() < 1e-12);
        // a sign change falls back to the values
        assert!((blend(&[0.0, 1.0], &[-1.0, 1.0], 0.25) + 0.5).abs() < 1e-15);
    }
}
