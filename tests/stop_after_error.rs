// a process of its own, because the stop reaches every child that the process tracks

use std::process::Command;

#[test]
fn an_error_of_the_run_stops_its_running_workers() {
    let folder = std::env::temp_dir();
    let mut child = zapcorn::sim::jobs::spawn(Command::new("sleep").arg("30"), &folder).unwrap();
    let text = zapcorn::sim::jobs::stop_after_error();
    assert!(text.contains(&format!("stopped 1 running worker by process id: pid {}", child.id())), "{text}");
    // the stop has reaped it
    assert!(child.try_wait().is_err() || child.try_wait().unwrap().is_some());
    assert!(zapcorn::sim::jobs::spawn(&mut Command::new("true"), &folder).is_err(), "a child started after the stop");
    assert_eq!(zapcorn::sim::jobs::stop_after_error(), "no worker was running");
}
