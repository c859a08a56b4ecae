//! Banded LU factorisation with partial pivoting (LAPACK gbtrf-style) and
//! multi-right-hand-side solves that skip work on structurally zero parts.
//!
//! Complex numbers are stored as separate real and imaginary planes so the
//! inner row updates are plain f64 loops the compiler vectorises with the
//! baseline instruction set.

use crate::complex::Complex;

/// LU factors of an n x n complex matrix with `kl` sub- and `ku` super-diagonals.
///
/// Row i is stored densely for columns i-kl ..= i+kl+ku: the extra kl columns
/// hold the fill-in that row interchanges create in U.
pub struct BandedLu {
    n: usize,
    kl: usize,
    ku: usize,
    width: usize,
    re: Vec<f64>,
    im: Vec<f64>,
    pivots: Vec<usize>,
    /// Last column of row i that can be non-zero (of U after factoring).
    /// Row interchanges are rare away from the band centre, so tracking the
    /// real fill-in keeps most rows of U at width ku instead of kl+ku.
    row_end: Vec<usize>,
}

/// A block of right-hand sides / solutions: n rows of `cols` complex values,
/// row-major, real and imaginary parts in separate planes.
pub struct ColumnBlock {
    pub cols: usize,
    pub re: Vec<f64>,
    pub im: Vec<f64>,
}

impl ColumnBlock {
    pub fn zeros(rows: usize, cols: usize) -> Self {
        ColumnBlock { cols, re: vec![0.0; rows * cols], im: vec![0.0; rows * cols] }
    }
    pub fn set(&mut self, row: usize, col: usize, v: Complex) {
        self.re[row * self.cols + col] = v.re;
        self.im[row * self.cols + col] = v.im;
    }
    pub fn get(&self, row: usize, col: usize) -> Complex {
        Complex::new(self.re[row * self.cols + col], self.im[row * self.cols + col])
    }
    /// Sum of |x|^2 over one row.
    pub fn row_energy(&self, row: usize) -> f64 {
        let r = row * self.cols..(row + 1) * self.cols;
        self.re[r.clone()].iter().zip(&self.im[r]).map(|(a, b)| a * a + b * b).sum()
    }
}

impl BandedLu {
    /// Factor the matrix whose entry (i, j) is `entry(i, j)` for |i - j| within the band.
    pub fn factor(
        n: usize,
        kl: usize,
        ku: usize,
        mut entry: impl FnMut(usize, usize) -> Complex,
    ) -> Result<Self, String> {
        let width = 2 * kl + ku + 1;
        let mut lu = BandedLu {
            n,
            kl,
            ku,
            width,
            re: vec![0.0; n * width],
            im: vec![0.0; n * width],
            pivots: vec![0; n],
            row_end: (0..n).map(|i| (i + ku).min(n.saturating_sub(1))).collect(),
        };
        for i in 0..n {
            for j in i.saturating_sub(kl)..=lu.row_end[i] {
                let at = lu.index(i, j);
                let v = entry(i, j);
                lu.re[at] = v.re;
                lu.im[at] = v.im;
            }
        }
        lu.eliminate()?;
        Ok(lu)
    }

    pub fn size(&self) -> usize {
        self.n
    }

    #[inline]
    fn index(&self, i: usize, j: usize) -> usize {
        debug_assert!(j + self.kl >= i && j <= i + self.kl + self.ku);
        i * self.width + j + self.kl - i
    }

    #[inline]
    fn at(&self, i: usize, j: usize) -> Complex {
        let k = self.index(i, j);
        Complex::new(self.re[k], self.im[k])
    }

    fn eliminate(&mut self) -> Result<(), String> {
        let (n, kl, width) = (self.n, self.kl, self.width);
        for k in 0..n {
            let last_row = (k + kl).min(n - 1);
            // Partial pivoting within the band of column k.
            let mut pivot_row = k;
            let mut pivot_mag = self.at(k, k).norm_sqr();
            for i in k + 1..=last_row {
                let mag = self.at(i, k).norm_sqr();
                if mag > pivot_mag {
                    pivot_mag = mag;
                    pivot_row = i;
                }
            }
            if pivot_mag == 0.0 || !pivot_mag.is_finite() {
                return Err(format!("singular or non-finite system at row {k}"));
            }
            self.pivots[k] = pivot_row;
            if pivot_row != k {
                let last_col = self.row_end[k].max(self.row_end[pivot_row]);
                self.row_end.swap(k, pivot_row);
                for j in k..=last_col {
                    let (a, b) = (self.index(k, j), self.index(pivot_row, j));
                    self.re.swap(a, b);
                    self.im.swap(a, b);
                }
            }
            let inv_pivot = self.at(k, k).recip();
            let last_col = self.row_end[k];
            let span = last_col - k; // columns k+1..=last_col
            let src_start = k * width + 1 + kl; // (k, k+1)
            for i in k + 1..=last_row {
                let lk = self.index(i, k);
                let factor = Complex::new(self.re[lk], self.im[lk]) * inv_pivot;
                self.re[lk] = factor.re;
                self.im[lk] = factor.im;
                if factor == Complex::ZERO {
                    continue;
                }
                self.row_end[i] = self.row_end[i].max(last_col);
                // Row k lies before row i in storage: split to borrow both.
                let dst_start = (k + 1) + kl - i; // (i, k+1) relative to row i
                let (re_head, re_tail) = self.re.split_at_mut(i * width);
                let (im_head, im_tail) = self.im.split_at_mut(i * width);
                axpy_neg(
                    &mut re_tail[dst_start..dst_start + span],
                    &mut im_tail[dst_start..dst_start + span],
                    factor,
                    &re_head[src_start..src_start + span],
                    &im_head[src_start..src_start + span],
                );
            }
        }
        Ok(())
    }

    /// Solve A X = B in place for the columns of `block` (n rows).
    ///
    /// `first_nonzero_row[c]` (ascending) is the first row where column c of B
    /// is non-zero; forward substitution skips columns that are still all zero.
    /// Only rows `keep_from..n` of the result are computed: rows below
    /// `keep_from` are left meaningless (back substitution stops there).
    pub fn solve_columns(&self, block: &mut ColumnBlock, first_nonzero_row: &[usize], keep_from: usize) {
        let (n, kl, nrhs) = (self.n, self.kl, block.cols);
        assert_eq!(block.re.len(), n * nrhs);
        assert_eq!(first_nonzero_row.len(), nrhs);
        debug_assert!(first_nonzero_row.windows(2).all(|w| w[0] <= w[1]));
        let (re, im) = (&mut block.re, &mut block.im);
        // Forward: apply P and L^{-1}. Step k only touches rows <= k+kl, so a
        // column whose first non-zero lies beyond k+kl is still zero there.
        let mut active = 0;
        for k in 0..n {
            while active < nrhs && first_nonzero_row[active] <= k + kl {
                active += 1;
            }
            if active == 0 {
                continue;
            }
            let p = self.pivots[k];
            if p != k {
                for c in 0..active {
                    re.swap(k * nrhs + c, p * nrhs + c);
                    im.swap(k * nrhs + c, p * nrhs + c);
                }
            }
            let last_row = (k + kl).min(n - 1);
            for i in k + 1..=last_row {
                let factor = self.at(i, k);
                if factor == Complex::ZERO {
                    continue;
                }
                let (re_head, re_tail) = re.split_at_mut(i * nrhs);
                let (im_head, im_tail) = im.split_at_mut(i * nrhs);
                let src = k * nrhs..k * nrhs + active;
                axpy_neg(
                    &mut re_tail[..active],
                    &mut im_tail[..active],
                    factor,
                    &re_head[src.clone()],
                    &im_head[src],
                );
            }
        }
        // Backward: U x = y, from the last row up to keep_from.
        for i in (keep_from..n).rev() {
            let (re_head, re_tail) = re.split_at_mut((i + 1) * nrhs);
            let (im_head, im_tail) = im.split_at_mut((i + 1) * nrhs);
            let row_re = &mut re_head[i * nrhs..];
            let row_im = &mut im_head[i * nrhs..];
            for j in i + 1..=self.row_end[i] {
                let off = (j - i - 1) * nrhs;
                axpy_neg(
                    row_re,
                    row_im,
                    self.at(i, j),
                    &re_tail[off..off + nrhs],
                    &im_tail[off..off + nrhs],
                );
            }
            let inv_diag = self.at(i, i).recip();
            for (r, m) in row_re.iter_mut().zip(row_im.iter_mut()) {
                let x = Complex::new(*r, *m) * inv_diag;
                *r = x.re;
                *m = x.im;
            }
        }
    }

    /// Solve A x = b for one right-hand side (all rows).
    pub fn solve(&self, b: &[Complex]) -> Vec<Complex> {
        let mut block = ColumnBlock::zeros(self.n, 1);
        for (i, v) in b.iter().enumerate() {
            block.set(i, 0, *v);
        }
        let first = b.iter().position(|v| *v != Complex::ZERO).unwrap_or(self.n);
        self.solve_columns(&mut block, &[first], 0);
        (0..self.n).map(|i| block.get(i, 0)).collect()
    }
}

/// dst -= factor * src on split real/imaginary planes.
#[inline]
fn axpy_neg(dst_re: &mut [f64], dst_im: &mut [f64], factor: Complex, src_re: &[f64], src_im: &[f64]) {
    let (fr, fi) = (factor.re, factor.im);
    let len = dst_re.len();
    let (dst_im, src_re, src_im) = (&mut dst_im[..len], &src_re[..len], &src_im[..len]);
    for k in 0..len {
        let (sr, si) = (src_re[k], src_im[k]);
        dst_re[k] -= fr * sr - fi * si;
        dst_im[k] -= fr * si + fi * sr;
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    fn dense_mul(n: usize, a: &dyn Fn(usize, usize) -> Complex, x: &[Complex]) -> Vec<Complex> {
        (0..n).map(|i| (0..n).fold(Complex::ZERO, |acc, j| acc + a(i, j) * x[j])).collect()
    }

    #[test]
    fn banded_solve_matches_residual_with_pivoting() {
        let (n, kl, ku) = (40, 3, 2);
        // Small diagonal forces row interchanges.
        let a = |i: usize, j: usize| -> Complex {
            let d = j as i64 - i as i64;
            if d < -(kl as i64) || d > ku as i64 {
                Complex::ZERO
            } else if d == 0 {
                Complex::new(0.01 * (i as f64).sin(), 0.02)
            } else {
                Complex::new(((i * 7 + j * 3) % 11) as f64 / 5.0 - 1.0, (d as f64) * 0.3)
            }
        };
        let lu = BandedLu::factor(n, kl, ku, a).unwrap();
        assert!(lu.pivots.iter().enumerate().any(|(k, &p)| k != p), "test should pivot");
        let x_true: Vec<Complex> = (0..n).map(|i| Complex::new(i as f64, 1.0 - i as f64 * 0.5)).collect();
        let b = dense_mul(n, &a, &x_true);
        let x = lu.solve(&b);
        for (u, v) in x.iter().zip(&x_true) {
            assert!((*u - *v).abs() < 1e-8, "{u:?} vs {v:?}");
        }
        // Unit-vector columns with skipping reproduce the full solve.
        let cols = [5usize, 9, 20];
        let mut block = ColumnBlock::zeros(n, cols.len());
        for (c, &r) in cols.iter().enumerate() {
            block.set(r, c, Complex::ONE);
        }
        lu.solve_columns(&mut block, &cols, 10);
        for (c, &r) in cols.iter().enumerate() {
            let mut e = vec![Complex::ZERO; n];
            e[r] = Complex::ONE;
            let full = lu.solve(&e);
            for (i, want) in full.iter().enumerate().skip(10) {
                assert!((block.get(i, c) - *want).abs() < 1e-9);
            }
        }
    }
}
