//! An SRAM instance as the tool names it: `sramRxC`, R rows by C columns.

#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub struct Instance {
    pub rows: u32,
    pub columns: u32,
}

pub const MIN_ROWS: u32 = 16;
pub const MAX_ROWS: u32 = 256;
pub const MAX_COLUMNS: u32 = 64;

impl Instance {
    pub fn new(rows: u32, columns: u32) -> Result<Instance, String> {
        if !(MIN_ROWS..=MAX_ROWS).contains(&rows) || !rows.is_power_of_two() {
            return Err(format!("rows must be a power of two from {MIN_ROWS} to {MAX_ROWS}, not {rows}"));
        }
        if !(1..=MAX_COLUMNS).contains(&columns) {
            return Err(format!("columns must be 1 to {MAX_COLUMNS}, not {columns}"));
        }
        Ok(Instance { rows, columns })
    }

    pub fn parse(name: &str) -> Result<Instance, String> {
        let bad = || format!("'{name}' is not an instance name of the form sramRxC, such as sram16x4");
        let (rows, columns) = name.strip_prefix("sram").and_then(|rest| rest.split_once('x')).ok_or_else(bad)?;
        let number = |text: &str| -> Result<u32, String> {
            if text.is_empty() || !text.bytes().all(|b| b.is_ascii_digit()) || text.starts_with('0') {
                return Err(bad());
            }
            text.parse().map_err(|_| bad())
        };
        Instance::new(number(rows)?, number(columns)?)
    }

    pub fn name(&self) -> String {
        format!("sram{}x{}", self.rows, self.columns)
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn names_parse_and_round_trip() {
        let instance = Instance::parse("sram16x4").unwrap();
        assert_eq!((instance.rows, instance.columns), (16, 4));
        assert_eq!(Instance::parse("sram16x16").unwrap().name(), "sram16x16");
    }

    #[test]
    fn bad_names_and_sizes_fail() {
        for name in
            ["sram", "sram16", "sram16x", "sramx4", "ram16x4", "sram16x4x", "sram016x4", "sram16x-4", "sram24x4"]
        {
            assert!(Instance::parse(name).is_err(), "{name}");
        }
        assert!(Instance::parse("sram8x4").is_err());
        assert!(Instance::parse("sram512x4").is_err());
        assert!(Instance::parse("sram256x64").is_ok());
        assert!(Instance::parse("sram16x65").is_err());
        assert!(Instance::parse("sram16x0").is_err());
    }
}
