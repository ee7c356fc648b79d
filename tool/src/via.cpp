// Wire rules and via pads

#include "via.hpp"

#include <algorithm>

namespace cairn {

WireRules WireRules::from_kit(const Kit& kit)
{
    WireRules r;
    r.metal1_width = kit.rule("M1_a");
    r.metal1_space = kit.rule("M1_b");
    r.metal2_width = kit.rule("Mn_a");
    r.metal2_space = kit.rule("Mn_b");
    r.via = kit.rule("V1_a");
    r.via_space = kit.rule("V1_b");
    r.metal1_via_side = kit.rule("V1_c");
    r.metal1_via_end = kit.rule("V1_c1");
    r.metal2_via_side = kit.rule("Mn_c");
    r.metal2_via_end = kit.rule("Vn_c1");
    r.metal1_area = kit.area_rule("M1_d");
    r.metal2_area = kit.area_rule("Mn_d");
    r.metal3_space = kit.rule("Mn_b");
    r.metal2_wide_space = kit.rule("Mn_e");
    r.metal2_pitch = kit.metal2_pitch;
    r.site_width = kit.site_width;
    return r;
}

int WireRules::width(Layer layer) const
{
    return layer == Layer::Metal1 ? metal1_width : layer == Layer::Metal2 ? metal2_width : via;
}

int WireRules::space(Layer layer) const
{
    return layer == Layer::Metal1 ? metal1_space : layer == Layer::Metal2 ? metal2_space : via_space;
}

Rect via_pad(Layer layer, int x, int y, const WireRules& rules, int cell_width)
{
    bool metal1 = layer == Layer::Metal1;
    int side = metal1 ? rules.metal1_via_side : rules.metal2_via_side;
    int end = metal1 ? rules.metal1_via_end : rules.metal2_via_end;
    int space = rules.space(layer);
    int along = rules.via + 2 * end;
    int across = std::max(rules.via + 2 * side, rules.width(layer));

    // Long side across the Metal2 track, unless that crowds a side edge of the cell
    Rect horizontal = centred(x, y, along, across);
    if (horizontal.x0 >= (space + 1) / 2 && horizontal.x1 <= cell_width - (space + 1) / 2)
        return horizontal;
    return centred(x, y, across, along);
}

Rect via_cut(int x, int y, const WireRules& rules)
{
    return centred(x, y, rules.via, rules.via);
}

int via_pad_overhang(const WireRules& rules)
{
    return std::max(0, (rules.via + 2 * rules.metal2_via_end - rules.metal2_width + 1) / 2);
}

Rect via_landing(const GridPin& pin, int x, const WireRules& rules, int space)
{
    int across = std::max(rules.via + 2 * rules.metal2_via_side, rules.metal2_width);
    int along = rules.via + 2 * rules.metal2_via_end;
    return centred(x, (pin.bar.y0 + pin.bar.y1) / 2, across + 2 * space, along + 2 * space);
}

}  // namespace cairn
