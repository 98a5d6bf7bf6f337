// Kit digest and cache key

use ebcor::deck::{Decks, Point, StepRule, Stimulus};
use ebcor::kit::Kit;
use ebcor::liberty::read_header;
use ebcor::pool::Pool;
use std::collections::BTreeMap;
use std::path::Path;

const CELL: &str = "sg13g2_inv_2";

/// Copies the files that a run reads into a new PDK_ROOT.
fn copy_kit(to: &Path) -> Kit {
    let kit = Kit::open("ihp-sg13g2").expect("opening the ihp-sg13g2 kit");
    let copy = to.join("ihp-sg13g2");
    for folder in ["libs.tech/ngspice/models", "libs.tech/ngspice/osdi", "libs.ref/sg13g2_stdcell/spice", "libs.ref/sg13g2_stdcell/lef"] {
        std::fs::create_dir_all(copy.join(folder)).unwrap();
        for file in std::fs::read_dir(kit.root.join(folder)).unwrap() {
            let path = file.unwrap().path();
            if path.is_file() {
                std::fs::copy(&path, copy.join(folder).join(path.file_name().unwrap())).unwrap();
            }
        }
    }
    std::fs::copy(kit.spiceinit_path(), copy.join("libs.tech/ngspice/.spiceinit")).unwrap();
    Kit::open_at("ihp-sg13g2", to).expect("opening the copied kit")
}

fn arc_deck(kit: &Kit) -> String {
    let original = Kit::open("ihp-sg13g2").unwrap();
    let header = read_header(&std::fs::read_to_string(original.liberty_path("typ_1p20V_25C")).unwrap()).unwrap();
    let mut subckts = BTreeMap::new();
    subckts.insert(CELL.to_string(), kit.subckt(CELL).unwrap());
    let step = StepRule { steps_per_edge: 40.0, reltol: 1e-4, trtol: 0.15 };
    let decks = Decks::load(Path::new("decks"), kit.digest().unwrap(), header, subckts, step).unwrap();
    let stimulus = Stimulus { cell: CELL.to_string(), output: "Y".to_string(), related: "A".to_string(), side: BTreeMap::new(), positive: false };
    let point = Point { process: "tt".to_string(), vdd: 1.2, temp: 25.0 };
    decks.arc_job(&stimulus, &point, 0.0966, 0.0468).unwrap().attempts.remove(0)
}

#[test]
fn changed_model_byte_misses_the_cache() {
    let root = tempfile::tempdir().unwrap();
    let kit = copy_kit(root.path());
    let build = tempfile::tempdir().unwrap();
    let pool = Pool::new(build.path(), &kit.spiceinit_path(), 1, true).unwrap();

    // Run and store the deck of the copied kit
    let before = arc_deck(&kit);
    eprintln!("simulating inv_2 on a copy of the kit");
    let measured = pool.run_deck(&before, "inv_2 on the copied kit").expect("a run on the copied kit, whose OSDI lines need PDK_ROOT");
    assert!(pool.lookup(&before).is_some(), "the first deck must be stored");
    assert!(measured["delay_first"] > 0.0);

    // Change one byte of a comment in a model file that cornerMOSlv.lib reaches
    let model = root.path().join("ihp-sg13g2/libs.tech/ngspice/models/sg13g2_moslv_mod.lib");
    assert!(kit.model_files().unwrap().contains(&model), "the changed file must be one that the digest reads");
    let mut bytes = std::fs::read(&model).unwrap();
    let star = bytes.iter().position(|b| *b == b'*').unwrap();
    bytes[star + 1] = if bytes[star + 1] == b'#' { b'%' } else { b'#' };
    std::fs::write(&model, bytes).unwrap();

    // Check the deck text and the cache key
    eprintln!("changing one byte of {}", model.display());
    let after = arc_deck(&kit);
    assert_ne!(before, after, "a changed model byte must change the deck text");
    let differing: Vec<(&str, &str)> = before.lines().zip(after.lines()).filter(|(a, b)| a != b).collect();
    assert_eq!(differing.len(), 1, "only the digest line may differ: {differing:?}");
    assert!(differing[0].0.starts_with("* kit digest "));
    assert!(pool.lookup(&after).is_none(), "a deck of the changed kit must miss the cache");
}
