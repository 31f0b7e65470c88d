use anyhow::{Result, bail, ensure};

#[derive(Clone, Debug, PartialEq)]
pub struct Table {
    pub index_1: Vec<f64>,
    pub index_2: Vec<f64>,
    /// values[i][j] belongs to index_1[i] and index_2[j].
    pub values: Vec<Vec<f64>>,
}

impl Table {
    pub fn new(index_1: Vec<f64>, index_2: Vec<f64>, values: Vec<Vec<f64>>) -> Result<Table> {
        check_index("index_1", &index_1)?;
        check_index("index_2", &index_2)?;

        ensure!(values.len() == index_1.len(), "table has {} rows for {} index_1 points", values.len(), index_1.len());
        for (i, row) in values.iter().enumerate() {
            ensure!(
                row.len() == index_2.len(),
                "table row {i} has {} values for {} index_2 points",
                row.len(),
                index_2.len()
            );
            if let Some(j) = row.iter().position(|v| !v.is_finite()) {
                bail!("table value at row {i}, column {j} is {}", row[j]);
            }
        }

        Ok(Table { index_1, index_2, values })
    }

    pub fn rows(&self) -> usize {
        self.index_1.len()
    }

    pub fn columns(&self) -> usize {
        self.index_2.len()
    }

    pub fn lookup(&self, x1: f64, x2: f64) -> f64 {
        let (i, t1) = position(&self.index_1, x1);
        let (j, t2) = position(&self.index_2, x2);

        // The corner weights are 0 or 1 exactly on a grid point, so the grid value comes back unchanged.
        let v = &self.values;
        (1.0 - t1) * (1.0 - t2) * v[i][j]
            + t1 * (1.0 - t2) * v[i + 1][j]
            + (1.0 - t1) * t2 * v[i][j + 1]
            + t1 * t2 * v[i + 1][j + 1]
    }

    pub fn contains(&self, x1: f64, x2: f64) -> bool {
        let inside = |index: &[f64], x: f64| index[0] <= x && x <= index[index.len() - 1];
        inside(&self.index_1, x1) && inside(&self.index_2, x2)
    }
}

/// Rows of a table that is straight between them, as sorted indices of its points. Wherever
/// `line_misses(first, last)` says the line between two neighbouring rows misses a point
/// between them, the point midway becomes a row, until no line misses.
pub fn refine_rows(mut rows: Vec<usize>, line_misses: impl Fn(usize, usize) -> bool) -> Vec<usize> {
    loop {
        let added: Vec<usize> =
            rows.windows(2).filter(|pair| line_misses(pair[0], pair[1])).map(|pair| (pair[0] + pair[1]) / 2).collect();
        if added.is_empty() {
            return rows;
        }
        rows.extend(added);
        rows.sort();
    }
}

fn check_index(name: &str, index: &[f64]) -> Result<()> {
    ensure!(index.len() >= 2, "{name} has {} points, at least 2 are needed", index.len());
    if let Some(k) = index.iter().position(|x| !x.is_finite()) {
        bail!("{name} point {k} is {}", index[k]);
    }
    if let Some(k) = index.windows(2).position(|w| w[1] <= w[0]) {
        bail!("{name} is not strictly increasing at point {}: {} then {}", k + 1, index[k], index[k + 1]);
    }
    Ok(())
}

/// Returns the interval that holds x and the fraction of the way across it. Outside the
/// index the end interval is used and the fraction runs past 0 or 1, so lookups extrapolate
/// linearly as OpenSTA does.
fn position(index: &[f64], x: f64) -> (usize, f64) {
    let last = index.len() - 2;
    let i = index[1..=last].iter().take_while(|&&point| point <= x).count();
    (i, (x - index[i]) / (index[i + 1] - index[i]))
}

#[cfg(test)]
mod tests {
    use super::*;

    // Corner values all differ, so a swapped axis or weight shows up in the result.
    fn table() -> Table {
        Table::new(
            vec![1.0, 2.0, 4.0],
            vec![10.0, 20.0, 40.0],
            vec![vec![1.0, 3.0, 4.0], vec![2.0, 7.0, 9.0], vec![6.0, 8.0, 15.0]],
        )
        .unwrap()
    }

    fn close(a: f64, b: f64) -> bool {
        (a - b).abs() < 1e-12
    }

    #[test]
    fn grid_points_come_back_exactly() {
        let t = table();
        for (i, &x1) in t.index_1.iter().enumerate() {
            for (j, &x2) in t.index_2.iter().enumerate() {
                assert_eq!(t.lookup(x1, x2), t.values[i][j]);
            }
        }
    }

    #[test]
    fn interpolates_between_grid_points() {
        let t = table();

        // Along index_1 only: halfway between rows 0 and 1 at index_2 = 10.
        assert!(close(t.lookup(1.5, 10.0), 1.5));

        // Along index_2 only: a quarter of the way at index_1 = 2.
        assert!(close(t.lookup(2.0, 12.5), 3.25));

        // Both axes: (1.5, 15) in the first cell.
        // Weights 0.25 each on 1, 2, 3, 7 gives 3.25.
        assert!(close(t.lookup(1.5, 15.0), 3.25));

        // Both axes in the last cell: (3, 35), t1 = 0.5, t2 = 0.75.
        // 0.125 * 7 + 0.125 * 8 + 0.375 * 9 + 0.375 * 15 = 10.875
        assert!(close(t.lookup(3.0, 35.0), 10.875));
    }

    #[test]
    fn extrapolates_from_the_last_interval() {
        let t = table();

        // Past index_1: row interval 2..4 at index_2 = 10, slope 2 per unit, so 6 + 2 * 2 = 10.
        assert!(close(t.lookup(6.0, 10.0), 10.0));

        // Past index_2: column interval 20..40 at index_1 = 1, slope 0.05, so 4 + 0.05 * 20 = 5.
        assert!(close(t.lookup(1.0, 60.0), 5.0));

        // Past both: t1 = 2, t2 = 2 in the last cell.
        // (1-2)(1-2)*7 + 2(1-2)*8 + (1-2)*2*9 + 2*2*15 = 7 - 16 - 18 + 60 = 33
        assert!(close(t.lookup(6.0, 60.0), 33.0));

        // Below the first point: t1 = -1 in the first interval at index_2 = 20, so 3 - (7 - 3) = -1.
        assert!(close(t.lookup(0.0, 20.0), -1.0));
    }

    #[test]
    fn garbled_tables_fail() {
        let good = || (vec![1.0, 2.0], vec![1.0, 2.0], vec![vec![1.0, 2.0], vec![3.0, 4.0]]);

        let (i1, i2, _) = good();
        assert!(Table::new(i1, i2, vec![vec![1.0, 2.0]]).is_err());

        let (i1, i2, _) = good();
        assert!(Table::new(i1, i2, vec![vec![1.0, 2.0], vec![3.0]]).is_err());

        let (_, i2, v) = good();
        assert!(Table::new(vec![2.0, 1.0], i2, v).is_err());

        let (i1, _, v) = good();
        assert!(Table::new(i1, vec![1.0, 1.0], v).is_err());

        let (i1, i2, _) = good();
        assert!(Table::new(i1, i2, vec![vec![1.0, f64::NAN], vec![3.0, 4.0]]).is_err());

        let (_, i2, v) = good();
        assert!(Table::new(vec![1.0, f64::NAN], i2, v).is_err());

        assert!(Table::new(vec![1.0], vec![1.0, 2.0], vec![vec![1.0, 2.0]]).is_err());

        let (i1, i2, v) = good();
        assert!(Table::new(i1, i2, v).is_ok());
    }
}
