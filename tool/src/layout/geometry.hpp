// Cell geometry in nanometres: rectangles on kit layers, labelled pins.
#pragma once
#include <string>
#include <vector>

namespace sh::layout {

// Drawn layers, named as Magic's sky130A tech names them (the .mag types).
enum class Layer {
    nwell, pwell,
    ndiff, pdiff, psubdiff, nsubdiff, poly,          // active plane
    ndiffc, pdiffc, psubdiffcont, nsubdiffcont, polycont,  // licon1 cuts
    locali, viali, metal1,
    via1, metal2,                                    // only in composed cells (slices joined on met2)
};
const char* magic_name(Layer l);

struct Rect {
    long x1 = 0, y1 = 0, x2 = 0, y2 = 0;
    long w() const { return x2 - x1; }
    long h() const { return y2 - y1; }
    bool empty() const { return x2 <= x1 || y2 <= y1; }
    bool overlaps(const Rect& o) const { return x1 < o.x2 && o.x1 < x2 && y1 < o.y2 && o.y1 < y2; }
    Rect intersect(const Rect& o) const;
};

struct Shape { Layer layer; Rect r; };

enum class PinUse { signal, power, ground, bias };
enum class PinDir { input, output, inout };

struct Pin {
    std::string name;
    PinUse use = PinUse::signal;
    PinDir dir = PinDir::input;
    Layer layer = Layer::locali;
    std::vector<Rect> shapes;  // the pin's shapes on `layer` (LEF PORT); the first one carries the label
    std::vector<Shape> extra;  // further port shapes on other layers (met1 of a routed pin net)
    std::vector<Shape> more_labels;  // one label on every other metal piece of the pin net
};

struct Cell {
    std::string name;
    long width = 0, height = 0;          // abutment box from (0,0)
    std::string lef_class = "CORE";      // CORE, CORE WELLTAP, CORE SPACER, CORE TIEHIGH...
    std::vector<Shape> shapes;
    std::vector<Pin> pins;                // in port order
    double gate_area_um2_of(const std::string& pin) const;  // filled by generator
    std::vector<std::pair<std::string, double>> gate_area;  // per input pin, um^2
    std::vector<std::pair<std::string, double>> diff_area;  // per output pin, um^2

    void add(Layer l, Rect r) { shapes.push_back({l, r}); }
    std::vector<Rect> on(Layer l) const;
};

}  // namespace sh::layout
