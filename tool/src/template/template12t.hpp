// The sky130_sh_sc_12t row template: every row cell is drawn on these figures
// so that any two cells abut, in normal and mirrored rows.
#pragma once
#include <string>
#include <vector>

#include "tech/rules.hpp"

namespace sh::tmpl {

// Rules with no machine-readable single value in the Magic tech file
// (directional enclosures); the kit's value with its rule id.
struct FixedRule { const char* id; int nm; const char* what; };
inline constexpr FixedRule kDiffEncLicon{"licon.5a", 40, "diff enclosure of licon, all sides"};
inline constexpr FixedRule kDiffEncLiconEnd{"licon.5c", 60, "diff enclosure of licon, one direction"};
inline constexpr FixedRule kTapEncLicon{"licon.7", 120, "tap enclosure of licon, one direction"};
inline constexpr FixedRule kPolyEncLicon{"licon.8", 50, "poly enclosure of licon, all sides"};
inline constexpr FixedRule kPolyEncLiconEnd{"licon.8a", 80, "poly enclosure of licon, one direction"};
inline constexpr FixedRule kLiEncLicon{"li.5", 80, "li1 enclosure of licon, one direction"};
inline constexpr FixedRule kLatchupReach{"LU.2/LU.3", 15000, "diff to tap of the right type"};

struct Template {
    // Fixed by the library definition.
    static constexpr long kHeight = 4080;     // 12 tracks
    static constexpr long kTrack = 340;       // horizontal routing pitch
    static constexpr long kTrackOffset = 170; // first track centre above the cell origin
    static constexpr long kSite = 460;        // SITE width; also the gate pitch
    static constexpr long kRailWidth = 480;   // met1 VPWR/VGND, centred on the cell edge
    static constexpr long kCut = 170;         // licon1 / mcon cut (licon.1, ct.1)

    // Chosen here, each checked against the rules in check().
    long nwell_bottom = 1900;   // nwell edge inside the cell
    long nwell_overhang = 190;  // nwell past the top edge and the sides (merges with neighbours)
    long ndiff_bottom = 360;    // lowest n-diffusion edge
    long pdiff_top = 3640;      // highest p-diffusion edge
    long gate_contact_y = 1530; // poly contact row (track 4)
    long vbp_y = 3570;          // VBP met1 track centre (track 10), same in every cell
    long vbp_width = 190;     // 0.46 um x 0.19 um clears met1.6 area even in fill_1
    long li_rail_half = 85;     // li1 strip on each rail
    long tap_contact_x = 230;   // centre column of tap contacts in a one-site tap cell

    // Derived limits from the kit's rules.
    long ndiff_top_max = 0;     // nwell_bottom - diff/tap.9
    long pdiff_bottom_min = 0;  // nwell_bottom + diff/tap.8
    long ptap_top_max = 0;      // nwell_bottom - diff/tap.11
    long ntap_bottom_min = 0;   // nwell_bottom + diff/tap.10
    long edge_margin = 0;       // diff edge to cell edge, half of diff/tap.3
    long max_tap_pitch = 0;     // tap cell to tap cell, from LU.2/LU.3

    tech::RuleBook rules;

    static Template build(const tech::RuleBook& rb);
    long track_y(int k) const { return kTrackOffset + k * kTrack; }
    // Throws with the broken rule id if the chosen figures break a rule.
    void check() const;
    // Human-readable table of figures and rule ids (README, `shgen template`).
    std::string describe() const;
};

}  // namespace sh::tmpl
