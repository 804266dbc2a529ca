//! Drawn geometry of one cell, in integer nanometres.

#[derive(Clone, Copy, Debug, PartialEq, Eq, Hash, PartialOrd, Ord)]
pub struct Rect {
    pub x0: i64,
    pub y0: i64,
    pub x1: i64,
    pub y1: i64,
}

impl Rect {
    pub fn new(x0: i64, y0: i64, x1: i64, y1: i64) -> Rect {
        Rect { x0: x0.min(x1), y0: y0.min(y1), x1: x0.max(x1), y1: y0.max(y1) }
    }

    pub fn centred(x: i64, y: i64, width: i64, height: i64) -> Rect {
        Rect::new(x - width / 2, y - height / 2, x + width / 2, y + height / 2)
    }

    pub fn width(&self) -> i64 {
        self.x1 - self.x0
    }

    pub fn height(&self) -> i64 {
        self.y1 - self.y0
    }

    pub fn union(&self, other: &Rect) -> Rect {
        Rect::new(self.x0.min(other.x0), self.y0.min(other.y0), self.x1.max(other.x1), self.y1.max(other.y1))
    }

    pub fn contains(&self, other: &Rect) -> bool {
        self.x0 <= other.x0 && self.y0 <= other.y0 && self.x1 >= other.x1 && self.y1 >= other.y1
    }

    /// Gaps along x and y; zero where the projections overlap or touch.
    pub fn gaps(&self, other: &Rect) -> (i64, i64) {
        let dx = (other.x0 - self.x1).max(self.x0 - other.x1).max(0);
        let dy = (other.y0 - self.y1).max(self.y0 - other.y1).max(0);
        (dx, dy)
    }

    pub fn touches(&self, other: &Rect) -> bool {
        other.x0 <= self.x1 && self.x0 <= other.x1 && other.y0 <= self.y1 && self.y0 <= other.y1
    }

    /// Euclidean distance between the two; zero where they touch or overlap.
    pub fn distance(&self, other: &Rect) -> f64 {
        let (dx, dy) = self.gaps(other);
        ((dx * dx + dy * dy) as f64).sqrt()
    }

    /// Whether the two share some area; touching edges do not.
    pub fn overlaps(&self, other: &Rect) -> bool {
        other.x0 < self.x1 && self.x0 < other.x1 && other.y0 < self.y1 && self.y0 < other.y1
    }

    /// The rectangle grown by `by` on every side.
    pub fn grown(&self, by: i64) -> Rect {
        Rect::new(self.x0 - by, self.y0 - by, self.x1 + by, self.y1 + by)
    }
}

/// Drawing layers, mapped to GDS numbers in `tech`.
#[derive(Clone, Copy, Debug, PartialEq, Eq, Hash, PartialOrd, Ord)]
pub enum Layer {
    Nwell,
    Diff,
    Poly,
    Licon,
    Li1,
    Mcon,
    Met1,
    Nsdm,
    Psdm,
    Hvtp,
    Npc,
    AreaSc,
    Boundary,
}

/// How a pin is used, as LEF spells it.
#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum PinUse {
    Signal,
    Power,
    Ground,
}

#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum Direction {
    Input,
    Output,
    Inout,
}

/// A port of the cell: its pin squares in GDS and its LEF geometry.
#[derive(Clone, Debug)]
pub struct Pin {
    pub name: String,
    pub direction: Direction,
    pub usage: PinUse,
    /// Layer of the pin shapes: Li1 for signals, Met1 for rails, Nwell or a
    /// body marker for VPB and VNB.
    pub layer: PinLayer,
    /// Small squares drawn on the pin purpose and labelled in GDS.
    pub marks: Vec<Rect>,
    /// Metal of the net, written as the LEF port.
    pub port: Vec<Rect>,
}

#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum PinLayer {
    Li1,
    Met1,
    Nwell,
    Pwell,
}

#[derive(Clone, Debug, Default)]
pub struct CellLayout {
    pub name: String,
    /// Outline in nanometres, origin at the lower left.
    pub width: i64,
    pub height: i64,
    pub shapes: Vec<(Layer, Rect)>,
    pub pins: Vec<Pin>,
    /// Metal that belongs to no pin, written as LEF OBS.
    pub obstructions: Vec<(Layer, Rect)>,
}
