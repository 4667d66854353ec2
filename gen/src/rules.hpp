// ============================================================================
// rules.hpp           cell template and SG13G2 design rules
// ============================================================================
#pragma once

#include <cstdint>

namespace ipcalm {

using Coord = std::int64_t;  // nanometres

// ----------------------------------------------------------------------------
// Layers (GDS number, datatype)
// ----------------------------------------------------------------------------

struct LayerId {
    int number;
    int datatype;
    bool operator<(const LayerId &other) const {
        return number != other.number ? number < other.number : datatype < other.datatype;
    }
    bool operator==(const LayerId &other) const {
        return number == other.number && datatype == other.datatype;
    }
};

namespace layer {
inline constexpr LayerId Activ{1, 0};
inline constexpr LayerId GatPoly{5, 0};
inline constexpr LayerId Cont{6, 0};
inline constexpr LayerId nSD{7, 0};
inline constexpr LayerId Metal1{8, 0};
inline constexpr LayerId Metal1Pin{8, 2};
inline constexpr LayerId Metal1Text{8, 25};
inline constexpr LayerId Metal2{10, 0};
inline constexpr LayerId pSD{14, 0};
inline constexpr LayerId Via1{19, 0};
inline constexpr LayerId SalBlock{28, 0};
inline constexpr LayerId NWell{31, 0};
inline constexpr LayerId EXTBlock{111, 0};
inline constexpr LayerId PolyRes{128, 0};
inline constexpr LayerId prBoundary{189, 4};
}  // namespace layer

// ----------------------------------------------------------------------------
// Cell template
// ----------------------------------------------------------------------------

namespace tmpl {
inline constexpr Coord grid          = 5;
inline constexpr Coord site_width    = 480;
inline constexpr Coord cell_height   = 7560;
inline constexpr Coord m1_pitch      = 420;      // horizontal tracks y = 420 k
inline constexpr int   m1_tracks     = 18;       // k = 0 .. 18
inline constexpr int   first_signal_track = 3;
inline constexpr int   last_signal_track  = 16;
inline constexpr Coord m2_pitch      = 480;      // vertical tracks x = 240 + 480 i
inline constexpr Coord m2_offset     = 240;

inline constexpr Coord rail_width    = 1000;     // VSS at y = 0, VDD at y = cell_height
inline constexpr Coord bias_width    = 240;
inline constexpr Coord bias_centre   = 840;      // track 2
inline constexpr Coord bias_space    = 220;      // M1.e, any other net's Metal1 to the bias net's

inline constexpr Coord nwell_bottom  = 4620;     // track 11, NWell and pSD up to the top edge

// side keep-outs from the left and right edges
inline constexpr Coord keepout_activ = 240;
inline constexpr Coord keepout_inner = 120;      // GatPoly, Cont, Metal1, Via1, Metal2

inline constexpr int   tap_pitch_sites = 52;     // tap columns, 24.96 um
inline constexpr int   tap_sites     = 8;
inline constexpr int   max_sites     = 44;       // fits between tap columns

// pin access minimum, for every signal pin
inline constexpr int   access_points = 3;
inline constexpr int   access_tracks = 2;        // distinct Metal2 tracks among the points

// bottom and top keep-outs, for mirrored rows
inline constexpr Coord keepout_bottom_activ  = 110;  // Act.b / 2
inline constexpr Coord keepout_bottom_psd    = 155;  // pSD.b / 2, a tie's pSD from a mirrored row's
inline constexpr Coord keepout_bottom_nactiv = 180;  // pSD.d from a mirrored tie's pSD
inline constexpr Coord keepout_top_activ     = 240;  // NW.e, NWell ends at the top edge
inline constexpr Coord keepout_top_pactiv    = 310;  // NW.c, also pSD.i for PFET gates
inline constexpr Coord keepout_bottom_ngate  = 300;  // pSD.j from a mirrored tie's pSD

// half-spacing keep-outs from the bottom and top edges
inline constexpr Coord keepout_edge_poly     = 90;   // Gat.b / 2
inline constexpr Coord keepout_edge_cont     = 90;   // Cnt.b / 2
inline constexpr Coord keepout_edge_via1     = 110;  // V1.b / 2
inline constexpr Coord keepout_edge_metal2   = 105;  // M2.b / 2, supply Metal2 on a track may end on the edge

// resistor implants (pSD, nSD, EXTBlock) and SalBlock
inline constexpr Coord keepout_implant       = 155;  // pSD.b / 2, EXTB.b / 2, side and bottom edges
inline constexpr Coord keepout_salblock      = 210;  // Sal.b / 2, side edges
inline constexpr Coord keepout_implant_nwell = 310;  // pSD.b, EXTB.c, the NWell band's pSD from any stack
inline constexpr Coord keepout_implant_top   = 310;  // pSD.b, EXTB.c, a mirrored row's pSD at the top edge
inline constexpr Coord keepout_implant_band  = 620;  // pSD.a + pSD.b, side edges, stacks in the NWell band

// openings of the NWell band's pSD, over a tie or around a stack
inline constexpr Coord keepout_opening       = 310;  // pSD.a, the band's pSD at the side edges, and the top over a tie

// an rppd's GatPoly in the NWell band, its SalBlock Sal.c past it inside the band
inline constexpr Coord rppd_bottom           = 4820;
inline constexpr Coord rppd_top              = 7360;
inline constexpr Coord keepout_rppd_psd      = 180;  // Rppd.b, the band's pSD and its openings from an rppd's GatPoly
}  // namespace tmpl

// ----------------------------------------------------------------------------
// Design rules (SG13G2 layout rules, nm)
// ----------------------------------------------------------------------------

namespace rule {
inline constexpr Coord activ_width        = 150;   // Act.a
inline constexpr Coord activ_space        = 210;   // Act.b
inline constexpr Coord poly_width         = 130;   // Gat.a
inline constexpr Coord poly_space         = 180;   // Gat.b
inline constexpr Coord poly_endcap        = 180;   // Gat.c, past Activ
inline constexpr Coord poly_activ_space   = 70;    // Gat.d
inline constexpr Coord sd_extension       = 230;   // Act.c, Activ past GatPoly
inline constexpr Coord cont_size          = 160;   // Cnt.a
inline constexpr Coord cont_space         = 180;   // Cnt.b
inline constexpr Coord cont_space_array   = 200;   // Cnt.b1, rows of more than four
inline constexpr Coord activ_over_cont    = 70;    // Cnt.c
inline constexpr Coord poly_over_cont     = 70;    // Cnt.d
inline constexpr Coord poly_cont_activ    = 140;   // Cnt.e
inline constexpr Coord cont_gate_space    = 110;   // Cnt.f
inline constexpr Coord psd_over_pcont     = 90;    // Cnt.g2
inline constexpr Coord psd_to_ncont       = 90;    // Cnt.g1
inline constexpr Coord psd_over_pactiv_nw = 180;   // pSD.c, in NWell
inline constexpr Coord psd_over_pactiv    = 30;    // pSD.c1, in PWell
inline constexpr Coord psd_width          = 310;   // pSD.a
inline constexpr Coord psd_activ_space    = 180;   // pSD.d, to N+Activ in PWell
inline constexpr Coord nwell_over_pactiv  = 310;   // NW.c
inline constexpr Coord nwell_to_nactiv    = 310;   // NW.d
inline constexpr Coord nwell_over_ntie    = 240;   // NW.e
inline constexpr Coord nwell_to_ptie      = 240;   // NW.f
inline constexpr Coord psd_space          = 310;   // pSD.b
inline constexpr Coord m1_width           = 160;   // M1.a
inline constexpr Coord m1_space           = 180;   // M1.b
inline constexpr Coord m1_over_cont       = 0;     // M1.c
inline constexpr Coord m1_endcap_cont     = 50;    // M1.c1
inline constexpr Coord m1_area            = 90000; // M1.d, nm2
inline constexpr Coord m1_wide_space      = 220;   // M1.e, beside Metal1 wider than 0.30 um
inline constexpr Coord via1_size          = 190;   // V1.a
inline constexpr Coord via1_space         = 220;   // V1.b
inline constexpr Coord m1_over_via1       = 10;    // V1.c
inline constexpr Coord m1_endcap_via1     = 50;    // V1.c1
inline constexpr Coord m2_width           = 200;   // M2.a
inline constexpr Coord m2_space           = 210;   // M2.b
inline constexpr Coord m2_over_via1       = 5;     // M2.c
inline constexpr Coord m2_endcap_via1     = 50;    // M2.c1
inline constexpr Coord m2_area            = 144000; // M2.d, nm2
inline constexpr Coord psd_ngate_space    = 300;   // pSD.j
inline constexpr Coord psd_over_pgate     = 300;   // pSD.i
inline constexpr Coord rhigh_width        = 500;   // Rhi.a
inline constexpr Coord rhigh_length       = 960;   // the kit's least rhigh l, above Rhi.f
inline constexpr Coord rhigh_implant_over = 180;   // Rhi.c, Rhi.e, pSD and nSD and EXTBlock past GatPoly
inline constexpr Coord salblock_over_poly = 200;   // Sal.c
inline constexpr Coord salblock_cont      = 200;   // Rhi.d, exactly, and Sal.e
inline constexpr Coord salblock_space     = 420;   // Sal.b
inline constexpr Coord salblock_unrelated = 200;   // Sal.d, to other GatPoly and Activ
inline constexpr Coord extblock_space     = 310;   // EXTB.b, EXTB.c to other pSD
inline constexpr Coord rppd_width         = 500;   // Rppd.a
inline constexpr Coord rppd_length        = 500;   // the kit's least rppd l, as Rppd.e
inline constexpr Coord rppd_psd_over_poly = 180;   // Rppd.b
inline constexpr Coord rppd_cont_salblock = 200;   // Rppd.c, exactly
inline constexpr Coord rppd_extblock_over = 180;   // Rppd.d
}  // namespace rule

// The VSS rail's wide Metal1 ends exactly M1.e below the bias rail.
static_assert(tmpl::bias_space == rule::m1_wide_space);
static_assert(tmpl::rail_width / 2 + tmpl::bias_space == tmpl::bias_centre - tmpl::bias_width / 2);
static_assert(tmpl::rppd_bottom == tmpl::nwell_bottom + rule::salblock_over_poly);
static_assert(tmpl::rppd_top == tmpl::cell_height - rule::salblock_over_poly);
static_assert(tmpl::keepout_rppd_psd == rule::rppd_psd_over_poly);

// ----------------------------------------------------------------------------
// Poly grid
// ----------------------------------------------------------------------------

// Contact columns of a row stand on this grid, so that a contacted
// diffusion fits between two minimum gates (0.13 + 2 x 0.11 + 0.16).
namespace poly {
inline constexpr Coord pitch  = 510;
inline constexpr Coord origin = tmpl::keepout_activ + rule::activ_over_cont + rule::cont_size / 2 + 10;  // 400
}  // namespace poly

}  // namespace ipcalm
