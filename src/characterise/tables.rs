//! Table grids and their refinement where a table bends.

/// Values indexed [slew][load].
pub type Table = Vec<Vec<f64>>;

/// Input transitions, ns: seven steps of equal ratio from 0.01 to 1.5, as the kit's tables.
pub const SLEWS: [f64; 7] = [0.01, 0.0230506, 0.0531329, 0.1224745, 0.2823108, 0.6507428, 1.5];

/// Smallest load, pF.
pub const MIN_LOAD: f64 = 0.0005;

/// Interpolation error that makes a table bend: the arcs tolerance of 5 % or 2 ps.
pub const BEND_SHARE: f64 = 0.05;
pub const BEND_FLOOR: f64 = 0.002;

/// On a parabola, linear interpolation inside one interval misses by at most a
/// quarter of what the middle point of two intervals lies off their chord.
const CHORD_TO_INTERVAL: f64 = 0.25;

/// Points a refinement may add to each axis, in all rounds together.
pub const MAX_ADDED: usize = 3;

#[derive(Clone, Debug, PartialEq)]
pub struct Grid {
    /// ns
    pub slews: Vec<f64>,
    /// pF
    pub loads: Vec<f64>,
    middle_load: f64,
    added: (usize, usize),
}

impl Grid {
    /// Seven loads of equal ratio from MIN_LOAD to `max_load`.
    pub fn new(max_load: f64) -> Grid {
        let ratio = (max_load / MIN_LOAD).powf(1.0 / 6.0);
        let mut loads: Vec<f64> = (0..7).map(|k| round(MIN_LOAD * ratio.powi(k))).collect();
        loads[6] = max_load;
        Grid { slews: SLEWS.to_vec(), middle_load: loads[3], loads, added: (0, 0) }
    }

    /// The four corners of the table and its middle point, as (slew, load) indices.
    pub fn search_points(&self) -> [(usize, usize); 5] {
        let (last_slew, last_load) = (self.slews.len() - 1, self.loads.len() - 1);
        [(0, 0), (0, last_load), (last_slew, 0), (last_slew, last_load), self.middle()]
    }

    /// The middle point of the first seven by seven grid, which refinement keeps.
    pub fn middle(&self) -> (usize, usize) {
        let slew = self.slews.iter().position(|&s| s == SLEWS[3]).unwrap();
        let load = self.loads.iter().position(|&l| l == self.middle_load).unwrap();
        (slew, load)
    }

    /// A finer grid with a midpoint on each side of every point where one of
    /// `tables` bends, or None where none bends or no point may be added.
    pub fn refined(&self, tables: &[&Table]) -> Option<Grid> {
        let mut slews = Vec::new();
        let mut loads = Vec::new();
        for table in tables {
            for row in table.iter() {
                slews_or_loads(&self.loads, row, &mut loads);
            }
            for j in 0..self.loads.len() {
                let column: Vec<f64> = table.iter().map(|row| row[j]).collect();
                slews_or_loads(&self.slews, &column, &mut slews);
            }
        }
        let mut grid = self.clone();
        let added = (add(&mut grid.slews, slews, MAX_ADDED - self.added.0), add(&mut grid.loads, loads, MAX_ADDED - self.added.1));
        if added == (0, 0) {
            return None;
        }
        grid.added = (self.added.0 + added.0, self.added.1 + added.1);
        Some(grid)
    }
}

/// Four significant figures.
pub fn round(value: f64) -> f64 {
    let scale = 10f64.powi(3 - value.log10().floor() as i32);
    (value * scale).round() / scale
}

/// Four significant figures, rounded towards zero.
pub fn round_down(value: f64) -> f64 {
    let scale = 10f64.powi(3 - value.log10().floor() as i32);
    (value * scale).floor() / scale
}

/// Points of one row where interpolation between grid points would miss by
/// more than the tolerance, with how far each lies off its neighbours' chord.
pub fn bends(index: &[f64], values: &[f64]) -> Vec<(f64, usize)> {
    let mut found = Vec::new();
    for j in 1..index.len().saturating_sub(1) {
        let (x0, x1, x2) = (index[j - 1], index[j], index[j + 1]);
        let chord = values[j - 1] + (values[j + 1] - values[j - 1]) * (x1 - x0) / (x2 - x0);
        let off = (values[j] - chord).abs();
        if CHORD_TO_INTERVAL * off > (BEND_SHARE * values[j].abs()).max(BEND_FLOOR) {
            found.push((off, j));
        }
    }
    found
}

fn slews_or_loads(index: &[f64], values: &[f64], wanted: &mut Vec<(f64, f64)>) {
    for (off, j) in bends(index, values) {
        for (low, high) in [(index[j - 1], index[j]), (index[j], index[j + 1])] {
            wanted.push((off, round((low * high).sqrt())));
        }
    }
}

/// Adds up to `room` new values to a sorted index, those of the sharpest bends first.
fn add(index: &mut Vec<f64>, mut wanted: Vec<(f64, f64)>, room: usize) -> usize {
    wanted.sort_by(|a, b| b.0.total_cmp(&a.0).then(a.1.total_cmp(&b.1)));
    let mut added = 0;
    for (_, value) in wanted {
        if added == room {
            break;
        }
        if !index.contains(&value) {
            index.push(value);
            added += 1;
        }
    }
    index.sort_by(f64::total_cmp);
    added
}
