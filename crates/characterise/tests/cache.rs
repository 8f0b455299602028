use std::path::PathBuf;

use characterise::run::{cache_key, run_job, Job};

fn deck(netlist: &PathBuf) -> String {
    format!(
        "* cache test\n.include {}\nVIN in 0 PULSE(0 1 1n 10p 10p 20n 40n)\n.control\nset num_threads=1\necho ARK_POINT 0\ntran 10p 10n\nmeas tran delay trig v(in) val=0.5 rise=1 targ v(out) val=0.5 rise=1\n.endc\n.end\n",
        netlist.display()
    )
}

/// Same path, new contents: the run key changes and the batch runs again.
#[test]
fn changed_netlist_contents_force_a_rerun() {
    let folder = std::env::temp_dir().join(format!("ark_cache_{}", std::process::id()));
    std::fs::create_dir_all(&folder).unwrap();
    let netlist = folder.join("rc.sp");
    std::fs::write(&netlist, "R1 in out 1k\nC1 out 0 1p\n").unwrap();
    let text = deck(&netlist);
    let job = Job {
        folder: folder.join("run"),
        deck: text.clone(),
        inputs: vec![netlist.clone()],
        expected: vec!["delay".to_string()],
        tries: vec![characterise::run::Try::FIRST],
    };

    let key = cache_key(&text, &job.inputs, &[], "ngspice-test").unwrap();
    let first = run_job(&job, &key).unwrap();
    let first_delay = first.points[0].values["delay"];
    assert!((first_delay - 0.693e-9).abs() < 0.02e-9, "RC delay {}", first_delay);

    // A marker shows whether the folder was reused or made again.
    let marker = job.folder.join("marker");
    std::fs::write(&marker, "reused").unwrap();
    let again = run_job(&job, &key).unwrap();
    assert_eq!(again.points[0].values["delay"], first_delay);
    assert!(marker.exists(), "an unchanged batch must be reused");

    std::fs::write(&netlist, "R1 in out 2k\nC1 out 0 1p\n").unwrap();
    let new_key = cache_key(&text, &job.inputs, &[], "ngspice-test").unwrap();
    assert_ne!(key, new_key);
    let rerun = run_job(&job, &new_key).unwrap();
    assert!(!marker.exists(), "a changed netlist must run again");
    let new_delay = rerun.points[0].values["delay"];
    assert!((new_delay / first_delay - 2.0).abs() < 0.03, "delay {} after doubling R", new_delay);

    std::fs::remove_dir_all(&folder).unwrap();
}
