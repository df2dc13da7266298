#include "template/template12t.hpp"

#include <sstream>
#include <stdexcept>

namespace sh::tmpl {

Template Template::build(const tech::RuleBook& rb) {
    Template t;
    t.rules = rb;
    t.ndiff_top_max = t.nwell_bottom - rb.nm("difftap.9");
    t.pdiff_bottom_min = t.nwell_bottom + rb.nm("difftap.8");
    t.ptap_top_max = t.nwell_bottom - rb.nm("difftap.11");
    t.ntap_bottom_min = t.nwell_bottom + rb.nm("difftap.10");
    t.edge_margin = (rb.nm("difftap.3") + 1) / 2;
    // A one-site tap cell serves diffusion on both sides: LU.2/LU.3 allow
    // 15 um from any diffusion to the tap contact, so two tap contacts may be
    // just under 2 x 15 um apart. One site of margin on each side for the
    // diffusion edge and the contact width keeps it strictly inside; the
    // result is rounded down to whole sites (tap origin to tap origin).
    t.max_tap_pitch = (2 * kLatchupReach.nm - 2 * kSite) / kSite * kSite;
    t.check();
    return t;
}

void Template::check() const {
    auto need = [](bool ok, const std::string& what) {
        if (!ok) throw std::runtime_error("template breaks " + what);
    };
    need(2 * (kHeight - nwell_bottom + nwell_overhang) >= rules.nm("nwell.1"), "nwell.1 (width across a shared rail)");
    need(2 * nwell_bottom >= rules.nm("nwell.2a"), "nwell.2a (spacing across a shared VGND rail)");
    long gc_lo = gate_contact_y - kCut / 2, gc_hi = gate_contact_y + kCut / 2;
    need(gc_lo - rules.nm("licon.14") >= 0, "licon.14");
    need(gc_hi + rules.nm("licon.14") <= pdiff_bottom_min + 800, "licon.14 headroom");
    need(vbp_y + vbp_width / 2 + rules.nm("met1.2") <= kHeight - kRailWidth / 2, "met1.2 (VBP to VPWR rail)");
    need(vbp_width >= rules.nm("met1.1"), "met1.1 (VBP width)");
    need((vbp_y - kTrackOffset) % kTrack == 0, "VBP on a routing track");
    need((gate_contact_y - kTrackOffset) % kTrack == 0, "gate contact on a routing track");
}

std::string Template::describe() const {
    std::ostringstream o;
    auto rid = [&](const char* k) { return rules.rule(k).id; };
    o << "| figure | value (um) | from |\n|---|---|---|\n";
    auto um = [](long nm) { std::ostringstream s; s.precision(3); s << std::fixed << nm / 1000.0; return s.str(); };
    o << "| row height (12 tracks) | " << um(kHeight) << " | library definition |\n";
    o << "| track pitch / first track | " << um(kTrack) << " / " << um(kTrackOffset) << " | library definition |\n";
    o << "| SITE width (= gate pitch) | " << um(kSite) << " | library definition |\n";
    o << "| VPWR/VGND met1 rail width | " << um(kRailWidth) << " | library definition |\n";
    o << "| VBP met1 track centre / width | " << um(vbp_y) << " / " << um(vbp_width) << " | track 10; " << rid("met1.2") << " to VPWR rail |\n";
    o << "| nwell bottom edge / overhang | " << um(nwell_bottom) << " / " << um(nwell_overhang) << " | " << rid("nwell.1") << ", " << rid("nwell.2a") << " |\n";
    o << "| highest n-diffusion edge | " << um(ndiff_top_max) << " | " << rid("difftap.9") << " = " << um(rules.nm("difftap.9")) << " |\n";
    o << "| lowest p-diffusion edge | " << um(pdiff_bottom_min) << " | " << rid("difftap.8") << " = " << um(rules.nm("difftap.8")) << " |\n";
    o << "| highest p-tap edge | " << um(ptap_top_max) << " | " << rid("difftap.11") << " = " << um(rules.nm("difftap.11")) << " |\n";
    o << "| lowest n-tap edge | " << um(ntap_bottom_min) << " | " << rid("difftap.10") << " = " << um(rules.nm("difftap.10")) << " |\n";
    o << "| diffusion to cell edge | " << um(edge_margin) << " | half of " << rid("difftap.3") << " = " << um(rules.nm("difftap.3")) << " |\n";
    o << "| gate contact row | " << um(gate_contact_y) << " | track 4; " << rid("licon.14") << " = " << um(rules.nm("licon.14")) << " |\n";
    o << "| max tap-cell to tap-cell pitch (origin to origin) | " << um(max_tap_pitch) << " | " << kLatchupReach.id << " (15 um each side) |\n";
    return o.str();
}

}  // namespace sh::tmpl
