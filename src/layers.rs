//! SG13G2 layers used by our cells, with their GDS numbers from the kit's
//! layer table (SG13G2 Layout Rules, section 2).

#[derive(Clone, Copy, Debug, PartialEq, Eq, PartialOrd, Ord, Hash)]
pub enum Layer {
    Activ,
    GatPoly,
    Cont,
    NSd,
    Metal1,
    PSd,
    Via1,
    Metal2,
    Via2,
    Metal3,
    NWell,
    SalBlock,
    ExtBlock,
    PolyRes,
    PrBoundary,
}

#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum Purpose {
    Drawing,
    Pin,
    Text,
}

pub const ALL: [Layer; 15] = [
    Layer::Activ,
    Layer::GatPoly,
    Layer::Cont,
    Layer::NSd,
    Layer::Metal1,
    Layer::PSd,
    Layer::Via1,
    Layer::Metal2,
    Layer::Via2,
    Layer::Metal3,
    Layer::NWell,
    Layer::SalBlock,
    Layer::ExtBlock,
    Layer::PolyRes,
    Layer::PrBoundary,
];

impl Layer {
    pub fn name(self) -> &'static str {
        match self {
            Layer::Activ => "Activ",
            Layer::GatPoly => "GatPoly",
            Layer::Cont => "Cont",
            Layer::NSd => "nSD",
            Layer::Metal1 => "Metal1",
            Layer::PSd => "pSD",
            Layer::Via1 => "Via1",
            Layer::Metal2 => "Metal2",
            Layer::Via2 => "Via2",
            Layer::Metal3 => "Metal3",
            Layer::NWell => "NWell",
            Layer::SalBlock => "SalBlock",
            Layer::ExtBlock => "EXTBlock",
            Layer::PolyRes => "PolyRes",
            Layer::PrBoundary => "prBoundary",
        }
    }

    pub fn gds_number(self) -> i16 {
        match self {
            Layer::Activ => 1,
            Layer::GatPoly => 5,
            Layer::Cont => 6,
            Layer::NSd => 7,
            Layer::Metal1 => 8,
            Layer::PSd => 14,
            Layer::Via1 => 19,
            Layer::Metal2 => 10,
            Layer::Via2 => 29,
            Layer::Metal3 => 30,
            Layer::NWell => 31,
            Layer::SalBlock => 28,
            Layer::ExtBlock => 111,
            Layer::PolyRes => 128,
            Layer::PrBoundary => 189,
        }
    }

    pub fn is_metal(self) -> bool {
        matches!(self, Layer::Metal1 | Layer::Metal2 | Layer::Metal3)
    }

    /// GDS (layer, datatype) of a purpose. Only metals carry pins and text.
    pub fn gds(self, purpose: Purpose) -> Option<(i16, i16)> {
        let datatype = match purpose {
            Purpose::Drawing => 0,
            Purpose::Pin if self.is_metal() => 2,
            Purpose::Text if self.is_metal() => 25,
            _ => return None,
        };
        Some((self.gds_number(), datatype))
    }

    pub fn from_gds(layer: i16, datatype: i16) -> Option<(Layer, Purpose)> {
        let found = ALL.iter().copied().find(|l| l.gds_number() == layer)?;
        let purpose = match datatype {
            0 => Purpose::Drawing,
            2 => Purpose::Pin,
            25 => Purpose::Text,
            _ => return None,
        };
        found.gds(purpose).map(|_| (found, purpose))
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn numbers_round_trip() {
        for layer in ALL {
            let (number, datatype) = layer.gds(Purpose::Drawing).unwrap();
            assert_eq!(Layer::from_gds(number, datatype), Some((layer, Purpose::Drawing)));
        }
        assert_eq!(Layer::Metal2.gds(Purpose::Text), Some((10, 25)));
        assert_eq!(Layer::Activ.gds(Purpose::Pin), None);
        assert_eq!(Layer::from_gds(8, 7), None);
    }
}
