// Error histograms

use crate::deck::number;
use crate::logic::WrittenArc;
use crate::score::Scored;
use crate::table::KINDS;
use anyhow::{Result, ensure};
use serde::{Deserialize, Serialize};

/// Upper edges of the histogram bins, in units of the bound. The last bin is open above.
pub const EDGES: [f64; 9] = [0.1, 0.2, 0.4, 0.6, 0.8, 1.0, 2.0, 5.0, 10.0];

/// Count of errors in each bin, the first bin closed at zero and every bin closed at its upper edge.
#[derive(Clone, Debug, PartialEq, Serialize, Deserialize)]
pub struct Histogram {
    pub counts: Vec<usize>,
    pub not_a_number: usize,
}

impl Default for Histogram {
    fn default() -> Histogram {
        Histogram { counts: vec![0; EDGES.len() + 1], not_a_number: 0 }
    }
}

impl Histogram {
    pub fn of(errors: impl IntoIterator<Item = f64>) -> Result<Histogram> {
        let mut histogram = Histogram::default();
        for error in errors {
            histogram.add(error)?;
        }
        Ok(histogram)
    }

    /// Counts one error. A NaN is counted apart, and a negative error is refused.
    pub fn add(&mut self, error: f64) -> Result<()> {
        if error.is_nan() {
            self.not_a_number += 1;
            return Ok(());
        }
        ensure!(error >= 0.0, "error {error} is negative, so it is no share of the bound");
        let bin = EDGES.iter().position(|edge| error <= *edge).unwrap_or(EDGES.len());
        self.counts[bin] += 1;
        Ok(())
    }

    pub fn merge(&mut self, other: &Histogram) -> Result<()> {
        ensure!(other.counts.len() == self.counts.len(), "histograms with {} and {} bins", self.counts.len(), other.counts.len());
        for (count, more) in self.counts.iter_mut().zip(&other.counts) {
            *count += more;
        }
        self.not_a_number += other.not_a_number;
        Ok(())
    }

    pub fn total(&self) -> usize {
        self.counts.iter().sum::<usize>() + self.not_a_number
    }

    /// Errors past the bound, NaN included.
    pub fn past_bound(&self) -> usize {
        let first_past = EDGES.iter().position(|edge| *edge == 1.0).expect("1.0 is a bin edge") + 1;
        self.counts[first_past..].iter().sum::<usize>() + self.not_a_number
    }

    pub fn labels() -> Vec<String> {
        let mut labels = Vec::new();
        let mut low = 0.0;
        for edge in EDGES {
            labels.push(format!("{}-{}", number(low), number(edge)));
            low = edge;
        }
        labels.push(format!(">{}", number(low)));
        labels.push("NaN".to_string());
        labels
    }

    pub fn cells(&self) -> Vec<String> {
        self.counts.iter().chain(std::iter::once(&self.not_a_number)).map(|c| c.to_string()).collect()
    }
}

/// One histogram group with its DEIM and uniform counts.
#[derive(Clone, Debug, PartialEq, Serialize, Deserialize)]
pub struct HistogramPair {
    pub group: String,
    pub deim: Histogram,
    pub uniform: Histogram,
}

/// Histograms for each family and each cell, DEIM beside uniform.
pub fn histogram_pairs(cells: &[String], arcs: &[WrittenArc], deim: &[Scored], uniform: &[Scored]) -> Result<Vec<HistogramPair>> {
    let mut pairs = Vec::new();
    let of = |scores: &[Scored], keep: &dyn Fn(&Scored) -> bool| Histogram::of(scores.iter().filter(|s| keep(s)).map(|s| s.error));
    for (kind, name) in KINDS.iter().enumerate() {
        let keep = |s: &Scored| s.kind == kind;
        pairs.push(HistogramPair { group: format!("family {name}"), deim: of(deim, &keep)?, uniform: of(uniform, &keep)? });
    }
    for cell in cells {
        let keep = |s: &Scored| &arcs[s.arc].cell == cell;
        pairs.push(HistogramPair { group: format!("cell {cell}"), deim: of(deim, &keep)?, uniform: of(uniform, &keep)? });
    }
    Ok(pairs)
}

/// Adds the counts of one point's histograms to a running sum over points.
pub fn add_pairs(sum: &mut Vec<HistogramPair>, pairs: &[HistogramPair]) -> Result<()> {
    if sum.is_empty() {
        sum.extend(pairs.iter().cloned());
        return Ok(());
    }
    ensure!(sum.len() == pairs.len(), "histogram groups differ between points");
    for (total, pair) in sum.iter_mut().zip(pairs) {
        ensure!(total.group == pair.group, "histogram group {} meets {}", total.group, pair.group);
        total.deim.merge(&pair.deim)?;
        total.uniform.merge(&pair.uniform)?;
    }
    Ok(())
}

/// Markdown table of histogram pairs, one row for DEIM and one for uniform in each group.
pub fn histogram_table(pairs: &[HistogramPair]) -> String {
    let labels = Histogram::labels();
    let mut text = format!("| group | selection | {} | total |\n", labels.join(" | "));
    text += &format!("|---|---|{}---|\n", "---|".repeat(labels.len()));
    for pair in pairs {
        for (name, histogram) in [("DEIM", &pair.deim), ("uniform", &pair.uniform)] {
            text += &format!("| {} | {name} | {} | {} |\n", pair.group, histogram.cells().join(" | "), histogram.total());
        }
    }
    text
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::deck::Stimulus;
    use crate::logic::written_arcs;
    use crate::score::cell_worst;

    #[test]
    fn histogram_of_hand_counted_errors() {
        // 0.1 stays in the first bin, 0.1000001 is just past its edge, 1.0 meets the bound
        let errors = [0.0, 0.05, 0.1, 0.1000001, 0.39, 0.4, 0.41, 1.0, 1.0000001, 3.0, 12.0, f64::NAN];
        let h = Histogram::of(errors).unwrap();
        assert_eq!(h.counts, vec![3, 1, 2, 1, 0, 1, 1, 1, 0, 1]);
        assert_eq!(h.not_a_number, 1);
        assert_eq!(h.total(), 12);
        assert_eq!(h.past_bound(), 4);
    }

    #[test]
    fn histogram_refuses_a_negative_error() {
        assert!(Histogram::of([0.2, -0.01]).is_err());
    }

    #[test]
    fn histogram_labels_match_the_bins() {
        let labels = Histogram::labels();
        assert_eq!(labels.len(), EDGES.len() + 2);
        assert_eq!(labels[0], "0-0.1");
        assert_eq!(labels[5], "0.8-1");
        assert_eq!(labels[9], ">10");
        assert_eq!(Histogram::default().cells().len(), labels.len());
    }

    #[test]
    fn merged_histograms_add_and_refuse_other_bins() {
        let mut a = Histogram::of([0.05, 2.5]).unwrap();
        a.merge(&Histogram::of([0.05, f64::NAN]).unwrap()).unwrap();
        assert_eq!(a.counts[0], 2);
        assert_eq!(a.counts[7], 1);
        assert_eq!(a.not_a_number, 1);
        let other = Histogram { counts: vec![0; 3], not_a_number: 0 };
        assert!(a.merge(&other).is_err());
    }

    fn scored(arc: usize, kind: usize, error: f64) -> Scored {
        Scored { arc, rows: Vec::new(), kind, error, at: format!("{arc}/{kind}/{error}") }
    }

    fn stimulus(cell: &str) -> Stimulus {
        Stimulus { cell: cell.into(), output: "Y".into(), related: "A".into(), side: Default::default(), positive: false }
    }

    #[test]
    fn cell_worst_and_histograms_group_by_cell_and_kind() {
        let arcs = written_arcs(&[stimulus("c1"), stimulus("c2")]);
        let cells = vec!["c1".to_string(), "c2".to_string()];
        let on = vec![scored(0, 0, 0.5), scored(1, 0, 0.2), scored(1, 3, 1.5)];
        let off = vec![scored(0, 1, 0.9), scored(1, 2, 0.1)];
        let worst = cell_worst(&cells, &arcs, &on, &off);
        assert_eq!((worst[0].on_grid, worst[0].off_grid), (0.5, 0.9));
        assert_eq!((worst[1].on_grid, worst[1].off_grid), (1.5, 0.1));
        assert_eq!(worst[1].worst(), 1.5);

        let uniform = vec![scored(0, 0, 7.0)];
        let pairs = histogram_pairs(&cells, &arcs, &on, &uniform).unwrap();
        assert_eq!(pairs.len(), 6);
        assert_eq!(pairs[0].group, "family cell_rise");
        assert_eq!(pairs[0].deim.total(), 2);
        assert_eq!(pairs[0].uniform.counts[8], 1);
        assert_eq!(pairs[3].deim.counts[6], 1);
        assert_eq!(pairs[5].group, "cell c2");
        assert_eq!(pairs[5].deim.total(), 2);
        assert_eq!(pairs[5].uniform.total(), 0);

        let mut sum = Vec::new();
        add_pairs(&mut sum, &pairs).unwrap();
        add_pairs(&mut sum, &pairs).unwrap();
        assert_eq!(sum[0].deim.total(), 4);
        assert!(add_pairs(&mut sum, &pairs[..2]).is_err());
    }

    #[test]
    fn histogram_table_gives_deim_and_uniform_rows() {
        let pair = HistogramPair { group: "family cell_rise".into(), deim: Histogram::of([0.05, 0.3]).unwrap(), uniform: Histogram::of([1.5]).unwrap() };
        let text = histogram_table(&[pair]);
        let lines: Vec<&str> = text.lines().collect();
        assert_eq!(lines.len(), 4);
        assert!(lines[0].starts_with("| group | selection | 0-0.1 | 0.1-0.2 |") && lines[0].ends_with("| NaN | total |"), "{}", lines[0]);
        assert_eq!(lines[2], "| family cell_rise | DEIM | 1 | 0 | 1 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 2 |");
        assert_eq!(lines[3], "| family cell_rise | uniform | 0 | 0 | 0 | 0 | 0 | 0 | 1 | 0 | 0 | 0 | 0 | 1 |");
    }
}
