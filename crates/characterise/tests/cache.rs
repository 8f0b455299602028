use std::path::PathBuf;

use characterise::run::{cache_key, run_job, stored_point, Job, Try};

fn deck(netlist: &PathBuf) -> String {
    format!(
        "* cache test\n.include {}\nVIN in 0 PULSE(0 1 1n 10p 10p 20n 40n)\n.control\nset num_threads=1\necho ARK_POINT 0\ntran 10p 10n\nmeas tran delay trig v(in) val=0.5 rise=1 targ v(out) val=0.5 rise=1\n.endc\n.end\n",
        netlist.display()
    )
}

/// Same path, new contents: the point's key changes and it runs again.
#[test]
fn changed_netlist_contents_force_a_rerun() {
    let folder = std::env::temp_dir().join(format!("ark_cache_{}", std::process::id()));
    std::fs::create_dir_all(&folder).unwrap();
    let netlist = folder.join("rc.sp");
    std::fs::write(&netlist, "R1 in out 1k\nC1 out 0 1p\n").unwrap();
    let text = deck(&netlist);
    let store = folder.join("points");
    let inputs = vec![netlist.clone()];
    let job = |key: &str| Job {
        folder: folder.join("run"),
        deck: text.clone(),
        expected: vec!["delay".to_string()],
        tries: vec![Try::FIRST],
        keys: vec![key.to_string()],
        store: Some(store.clone()),
    };

    let key = cache_key(&text, &inputs, &[], "ngspice-test").unwrap();
    assert!(stored_point(&store, &key).unwrap().is_none());
    let first = run_job(&job(&key)).unwrap();
    let first_delay = first.points[0].values["delay"];
    assert!((first_delay - 0.693e-9).abs() < 0.02e-9, "RC delay {}", first_delay);
    // the point is stored under its key as it ran
    let stored = stored_point(&store, &key).unwrap().expect("the point is stored");
    assert_eq!(stored.values["delay"], first_delay);
    assert_eq!(cache_key(&text, &inputs, &[], "ngspice-test").unwrap(), key);

    std::fs::write(&netlist, "R1 in out 2k\nC1 out 0 1p\n").unwrap();
    let new_key = cache_key(&text, &inputs, &[], "ngspice-test").unwrap();
    assert_ne!(key, new_key);
    assert!(stored_point(&store, &new_key).unwrap().is_none(), "a changed netlist must run again");
    let rerun = run_job(&job(&new_key)).unwrap();
    let new_delay = rerun.points[0].values["delay"];
    assert!((new_delay / first_delay - 2.0).abs() < 0.03, "delay {} after doubling R", new_delay);
    assert_eq!(stored_point(&store, &new_key).unwrap().unwrap().values["delay"], new_delay);

    std::fs::remove_dir_all(&folder).unwrap();
}
