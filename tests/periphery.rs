use abbtrack::blocks::column;
use abbtrack::cells::periphery::{self, SIZES};
use abbtrack::instance::Instance;

fn expected(name: &str) -> String {
    let path = format!("tests/cases/{name}.spice");
    let text = std::fs::read_to_string(&path).unwrap_or_else(|e| panic!("{path}: {e}"));
    text.replace("0.1.0", env!("CARGO_PKG_VERSION"))
}

#[test]
fn periphery_netlists_match_expected_subcircuits() {
    let cells = [
        periphery::precharge_netlist(&SIZES),
        periphery::write_netlist(&SIZES),
        periphery::sense_netlist(&SIZES),
        periphery::dout_netlist(),
        periphery::hold_netlist(&SIZES),
        periphery::hold_inv_netlist(&SIZES),
        periphery::return_netlist(&SIZES),
        periphery::return_inv_netlist(&SIZES),
    ];
    for cell in cells {
        assert_eq!(cell.to_spice(), expected(&cell.name), "{}", cell.name);
    }
}

#[test]
fn column_netlist_holds_every_subcircuit_it_uses() {
    let instance = Instance::parse("sram16x4").unwrap();
    let all = column::netlists(&instance, &SIZES);
    let library: Vec<_> = all.iter().skip(1).collect();
    all[0].check(&library).unwrap();
    for cell in &all[1..] {
        let others: Vec<_> = all.iter().filter(|c| c.name != cell.name).collect();
        cell.check(&others).unwrap();
    }
    let spice = all[0].to_spice();
    assert!(spice.contains("Xrow15 WL15 BL BLB Q QB VDD VSS bitcell"), "{spice}");
    assert!(spice.contains("Xrow0 WL0 BL BLB Q0 QB0 VDD VSS bitcell"), "{spice}");
    assert_eq!(all[0].ports.len(), 16 + 11);
    assert!(spice.contains("Xprecharge PREG BL BLB VDD VSS column_precharge"), "{spice}");
    assert!(spice.contains("Xreturn_inv PREG_B PREG VDD VSS column_return_inv"), "{spice}");
}
