/// A GDS layer and datatype, with the name the kit's decks use.
#[derive(Copy, Clone, Debug, PartialEq, Eq, Hash, PartialOrd, Ord)]
pub struct Layer {
    pub name: &'static str,
    pub layer: i16,
    pub datatype: i16,
}

const fn layer(name: &'static str, layer: i16, datatype: i16) -> Layer {
    Layer { name, layer, datatype }
}

pub const NWELL: Layer = layer("nwell", 64, 20);
pub const DNWELL: Layer = layer("dnwell", 64, 18);
pub const DIFF: Layer = layer("diff", 65, 20);
pub const TAP: Layer = layer("tap", 65, 44);
pub const POLY: Layer = layer("poly", 66, 20);
pub const LICON: Layer = layer("licon1", 66, 44);
pub const NPC: Layer = layer("npc", 95, 20);
pub const NSDM: Layer = layer("nsdm", 93, 44);
pub const PSDM: Layer = layer("psdm", 94, 20);
pub const LVTN: Layer = layer("lvtn", 125, 44);
pub const LI: Layer = layer("li1", 67, 20);
pub const MCON: Layer = layer("mcon", 67, 44);
pub const MET1: Layer = layer("met1", 68, 20);
pub const VIA1: Layer = layer("via", 68, 44);
pub const MET2: Layer = layer("met2", 69, 20);
pub const VIA2: Layer = layer("via2", 69, 44);
pub const MET3: Layer = layer("met3", 70, 20);
pub const VIA3: Layer = layer("via3", 70, 44);
pub const MET4: Layer = layer("met4", 71, 20);
// No generator draws met5; the floorplan marks a route planned on it.
pub const MET5: Layer = layer("met5", 72, 20);
pub const CAPM: Layer = layer("capm", 89, 44);
pub const PNPID: Layer = layer("pnpid", 82, 44);
pub const BOUNDARY: Layer = layer("prBoundary", 235, 4);
// Text and marks that connect nothing: Magic reads this layer as a comment
pub const TEXT: Layer = layer("text", 83, 44);
// Floorplan outlines and their names. The kit's KLayout decks read no 236/0, and Magic's GDS
// input lists it as OUTLINE and ignores it, so it makes no mask and no device.
pub const OUTLINE: Layer = layer("outline", 236, 0);
// The xhigh_po resistor: its implant, and its body marker between the contact heads
pub const URPM: Layer = layer("urpm", 79, 20);
pub const POLY_RS: Layer = layer("poly_rs", 66, 13);

/// The conducting layers in order from the bottom, each with its label and pin purposes and
/// its LEF name.
#[derive(Copy, Clone, Debug, PartialEq, Eq, Hash, PartialOrd, Ord)]
pub struct Metal {
    pub drawing: Layer,
    pub label: Layer,
    pub pin: Layer,
    pub lef_name: &'static str,
}

const fn metal(drawing: Layer, label: &'static str, pin: &'static str) -> Metal {
    Metal {
        drawing,
        label: layer(label, drawing.layer, 5),
        pin: layer(pin, drawing.layer, 16),
        lef_name: drawing.name,
    }
}

pub const LI_METAL: Metal = metal(LI, "li1.label", "li1.pin");
pub const MET1_METAL: Metal = metal(MET1, "met1.label", "met1.pin");
pub const MET2_METAL: Metal = metal(MET2, "met2.label", "met2.pin");
pub const MET3_METAL: Metal = metal(MET3, "met3.label", "met3.pin");
pub const MET4_METAL: Metal = metal(MET4, "met4.label", "met4.pin");

pub const METALS: [Metal; 5] = [LI_METAL, MET1_METAL, MET2_METAL, MET3_METAL, MET4_METAL];

/// The metal whose drawing layer is this one, if it is a metal.
pub fn metal_of(drawing: Layer) -> Option<Metal> {
    METALS.iter().copied().find(|m| m.drawing == drawing)
}

/// Every drawing layer the generators use, for reading a GDS back.
pub const DRAWING: &[Layer] = &[
    NWELL, DNWELL, DIFF, TAP, POLY, LICON, NPC, NSDM, PSDM, LVTN, LI, MCON, MET1, VIA1, MET2, VIA2,
    MET3, VIA3, MET4, CAPM, BOUNDARY,
    URPM, POLY_RS,
    PNPID,
    TEXT,
    OUTLINE,
];

pub fn by_number(layer: i16, datatype: i16) -> Option<Layer> {
    DRAWING
        .iter()
        .copied()
        .chain(METALS.iter().flat_map(|m| [m.label, m.pin]))
        .find(|l| l.layer == layer && l.datatype == datatype)
}
