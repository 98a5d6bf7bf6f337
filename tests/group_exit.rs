// Exit status of a grouped run

use ebcor::group::{Parts, Templates, group_deck};
use ebcor::pool::Pool;
use std::os::unix::fs::PermissionsExt;
use std::path::Path;

/// A hand-made inverter deck: a 0.5 ns ramp from 0.05 ns and back from 1.67 ns, into 10 fF.
const DECK: &str = "Ebcor arc inv A none\n* kit digest d\n.temp 25\nvdd vdd 0 1.2\nvA A 0 pwl(0 0 0.05n 0 0.55n 1.2 1.67n 1.2 2.17n 0)\nx1 A Y vdd vss inv\ncload Y 0 0.01p\n.save v(A) v(Y)\n.tran 1e-3n 3.29n 0 1e-3n\n.meas tran delay_first trig v(A) val=0.6 rise=1 targ v(Y) val=0.6 fall=1\n.end\n";

/// A stand-in for ngspice that writes a complete log of one entry and exits with a status.
///
/// The slew is 0.6 of the 0.5 ns ramp, the edges cross 0.6 V at 0.3 ns and 1.92 ns, and the load is 10 fF.
fn fake_ngspice(folder: &Path, status: i32) {
    let script = format!(
        "#!/bin/sh\ncat > group.log <<'LOG'\nebcor entry 1 begin\ndelay_first = 1.5e-11 targ= 1 trig= 1\nebcor_input_slew = 3.0e-10 targ= 1 trig= 1\nebcor_input_edge = 3.0e-10\nebcor_input_return = 1.92e-09\n@cload[capacitance] = 1.0e-14\nebcor_load_offset = 0.000000e+00\nebcor entry 1 end\nLOG\nexit {status}\n"
    );
    let path = folder.join("ngspice");
    std::fs::write(&path, script).unwrap();
    std::fs::set_permissions(&path, std::fs::Permissions::from_mode(0o755)).unwrap();
}

#[test]
fn a_group_that_exits_non_zero_fails_with_a_complete_log() {
    let root = tempfile::tempdir().unwrap();
    let spiceinit = root.path().join("kit/libs.tech/ngspice/.spiceinit");
    std::fs::create_dir_all(spiceinit.parent().unwrap()).unwrap();
    std::fs::write(&spiceinit, "* empty\n").unwrap();
    let bin = root.path().join("bin");
    std::fs::create_dir_all(&bin).unwrap();

    // Put the stand-in first on PATH, which this test binary alone uses
    let path = format!("{}:{}", bin.display(), std::env::var("PATH").unwrap_or_default());
    unsafe { std::env::set_var("PATH", path) };

    let parts = Parts::of(DECK).unwrap();
    let templates = Templates::load(Path::new("decks")).unwrap();
    let group = group_deck(&templates, &[("inv", &parts)]).unwrap();
    let build = tempfile::tempdir().unwrap();
    let pool = Pool::new(build.path(), &spiceinit, 1, false).unwrap();

    // Exit 0 takes the value, so the log is complete
    fake_ngspice(&bin, 0);
    let results = pool.run_group(&group).unwrap();
    assert_eq!(results[0].as_ref().unwrap()["delay_first"], 1.5e-11);

    // Exit 1 fails the group with the same log
    fake_ngspice(&bin, 1);
    let message = format!("{:#}", pool.run_group(&group).unwrap_err());
    eprintln!("{message}");
    assert!(message.contains("ngspice exited with exit status: 1"), "{message}");
}
