// Placement of a stick description

#include "place.hpp"

#include <algorithm>
#include <cmath>
#include <map>
#include <set>
#include <stdexcept>

#include "template.hpp"
#include "trails.hpp"

namespace cairn {

namespace {

int round_up(int value, int step)
{
    return (value + step - 1) / step * step;
}

int round_down(int value, int step)
{
    return value >= 0 ? value / step * step : -round_up(-value, step);
}

// Rule values used here, in nm
struct Rules {
    int activ_width, activ_space;
    int gate_length, gate_space, endcap, poly_to_activ;
    int psd_enclosure;
    int contact, contact_space, activ_enclosure, poly_enclosure, contact_to_gate;
    int metal1_width, metal1_space, metal1_endcap, metal1_pad;

    explicit Rules(const Kit& kit)
    {
        activ_width = kit.rule("Act_a");
        activ_space = kit.rule("Act_b");
        gate_length = kit.rule("Gat_a");
        gate_space = kit.rule("Gat_b");
        endcap = kit.rule("Gat_c");
        poly_to_activ = kit.rule("Gat_d");
        psd_enclosure = kit.rule("pSD_c");
        contact = kit.rule("Cnt_a");
        contact_space = kit.rule("Cnt_b");
        activ_enclosure = kit.rule("Cnt_c");
        poly_enclosure = kit.rule("Cnt_d");
        contact_to_gate = kit.rule("Cnt_f");
        metal1_width = kit.rule("M1_a");
        metal1_space = kit.rule("M1_b");
        metal1_endcap = kit.rule("M1_c1");
        // Square pad over a poly contact, at least the Metal1 minimum area
        int area_side = round_up(int(std::ceil(std::sqrt(kit.area_rule("M1_d")) * 1000 - 1e-6)), 5);
        metal1_pad = std::max(contact + 2 * metal1_endcap, area_side);
    }
};

class Placer {
public:
    Placer(const Stick& stick, const Kit& kit) : stick_(stick), kit_(kit), rules_(kit) {}

    GridCell run()
    {
        setup();
        check_rows();
        draw_template();
        for (int half = 0; half < 2; ++half) {
            draw_diffusion(half);
            draw_gates(half);
        }
        collect_terminals();
        place_pins();
        collect_terminals();
        check_nets();
        grid_.storage = stick_.storage;
        return grid_;
    }

private:
    const Stick& stick_;
    const Kit& kit_;
    Rules rules_;
    GridCell grid_;
    int half_height_ = 0;
    int gap_track_ = 0;                 // local y of the track between the NMOS and PMOS rows
    std::vector<int> nmos_tracks_;      // local y of the tracks over the NMOS row
    std::vector<int> pmos_tracks_;      // local y of the tracks over the PMOS row
    std::map<int, int> gate_length_[4]; // per row, column to drawn length

    std::runtime_error error(int row, int column, const std::string& message) const
    {
        return std::runtime_error(stick_.path + ":" + std::to_string(stick_.rows[row].line) + ": row " +
                                  row_names[row] + " column " + std::to_string(column) + ": " + message);
    }

    std::runtime_error error(const std::string& message) const
    {
        return std::runtime_error(stick_.path + ": " + message);
    }

    // Local coordinates of a half to cell coordinates
    Rect to_cell(int half, const Rect& r) const
    {
        if (half == 0)
            return r;
        return {r.x0, grid_.height - r.y1, r.x1, grid_.height - r.y0};
    }

    int track_index(int half, int local_y) const
    {
        int y = half == 0 ? local_y : grid_.height - local_y;
        for (std::size_t i = 0; i < grid_.tracks.size(); ++i)
            if (grid_.tracks[i] == y)
                return int(i);
        throw std::logic_error("no track at " + std::to_string(y));
    }

    void add(int half, Layer layer, const Rect& local, const std::string& net = "")
    {
        grid_.shapes.push_back({layer, to_cell(half, local), net});
    }

    void setup()
    {
        const CellTemplate cell = make_template(kit_);
        grid_.cell = stick_.cell;
        half_height_ = cell.rails[1];
        grid_.width = stick_.sites * cell.column_pitch;
        grid_.height = cell.site_height;
        grid_.rail_width = cell.rail_width;
        grid_.rails = cell.rails;
        for (int k = 0; k < stick_.sites; ++k)
            grid_.columns.push_back(cell.column_offset + k * cell.column_pitch);
        grid_.tracks = cell.tracks;
        grid_.half = cell.track_half;
        nmos_tracks_ = cell.nmos_tracks;
        pmos_tracks_ = cell.pmos_tracks;
        gap_track_ = cell.gate_track;
    }

    // Sideways shift of a contact in an edge column: Activ keeps half of Act.b from each
    // side edge, and PMOS keeps pSD.c inside the kit's pSD overhang.
    int contact_shift(int row, int column) const
    {
        const int half_activ = rules_.contact / 2 + rules_.activ_enclosure;
        int edge = round_up((rules_.activ_space + 1) / 2, 5);
        if (is_pmos_row(row))
            edge = std::max(edge, rules_.psd_enclosure - (kit_.ptap_activ.x0 - kit_.psd_pmos.x0));
        int x = grid_.columns[std::size_t(column)];
        int shift = 0;
        if (x - half_activ < edge)
            shift = edge - (x - half_activ);
        if (x + half_activ > grid_.width - edge) {
            if (shift)
                throw error(row, column, "the cell is too narrow for this contact");
            shift = grid_.width - edge - (x + half_activ);
        }
        return shift;
    }

    // Activ height of a contacted diffusion column: its contacts, or the wider gate beside it
    int contact_height(int row, int column) const
    {
        const auto& columns = stick_.rows[row].columns;
        int height = rules_.contact + 2 * rules_.activ_enclosure;
        for (int side : {-1, 1}) {
            int next = column + side;
            if (next >= 0 && next < int(columns.size()) && columns[std::size_t(next)].kind == ColumnKind::Gate)
                height = std::max(height, columns[std::size_t(next)].width);
        }
        return height;
    }

    int band_height(int row) const
    {
        return is_pmos_row(row) ? kit_.pmos_band.height() : kit_.nmos_band.height();
    }

    // Activ y range of a device of the given width, local
    std::pair<int, int> band_range(int row, int width) const
    {
        if (is_pmos_row(row))
            return {kit_.pmos_band.y1 - width, kit_.pmos_band.y1};
        return {kit_.nmos_band.y0, kit_.nmos_band.y0 + width};
    }

    void check_rows()
    {
        for (int r = 0; r < 4; ++r) {
            const auto& columns = stick_.rows[r].columns;
            int n = int(columns.size());
            for (int c = 0; c < n; ++c) {
                const auto& col = columns[c];
                if (col.kind == ColumnKind::Empty)
                    continue;
                bool chain_start = c == 0 || columns[c - 1].kind == ColumnKind::Empty;
                bool chain_end = c == n - 1 || columns[c + 1].kind == ColumnKind::Empty;
                if (col.kind == ColumnKind::Diffusion) {
                    if (chain_start && chain_end)
                        throw error(r, c, "diffusion " + col.net + " has no device beside it");
                    if (!chain_end && columns[c + 1].kind == ColumnKind::Diffusion)
                        throw error(r, c, "two contacted diffusions side by side need a gate or a break between them");
                    if (col.net == "VSS" && is_pmos_row(r))
                        throw error(r, c, "VSS diffusion in a PMOS row");
                    if (col.net == "VDD" && !is_pmos_row(r))
                        throw error(r, c, "VDD diffusion in an NMOS row");
                    continue;
                }

                // Gate
                if (chain_start || chain_end)
                    throw error(r, c, "gate " + col.net + " is not between two diffusions");
                if (is_supply(col.net))
                    throw error(r, c, "gate on supply " + col.net);
                if (col.width < rules_.activ_width)
                    throw error(r, c, "gate width " + std::to_string(col.width) + " nm is under Act.a");
                if (col.width > band_height(r))
                    throw error(r, c, "gate width " + std::to_string(col.width) + " nm is wider than the row (" +
                                          std::to_string(band_height(r)) + " nm)");
                int length = col.length ? col.length : rules_.gate_length;
                if (length < rules_.gate_length)
                    throw error(r, c, "gate length " + std::to_string(length) + " nm is under Gat.a");
                for (int side : {-1, 1}) {
                    const auto& next = columns[c + side];
                    if (next.kind == ColumnKind::Diffusion) {
                        int room = kit_.site_width - rules_.contact / 2 - length / 2 - std::abs(contact_shift(r, c + side));
                        if (room < rules_.contact_to_gate)
                            throw error(r, c, "gate length " + std::to_string(length) +
                                                  " nm leaves too little room for the contact beside it");

                        // Beyond a narrow gate's own Activ, its poly faces the contact's taller Activ
                        if (contact_height(r, c + side) > col.width &&
                            room - rules_.activ_enclosure < rules_.poly_to_activ)
                            throw error(r, c, "gate length " + std::to_string(length) +
                                                  " nm brings its poly within Gat.d of the taller contact diffusion beside it");
                    }
                    if (next.kind == ColumnKind::Gate) {
                        int other = next.length ? next.length : rules_.gate_length;
                        if (kit_.site_width - length / 2 - other / 2 < rules_.gate_space)
                            throw error(r, c, "gate length " + std::to_string(length) +
                                                  " nm leaves too little poly space to the next gate");
                        if (next.width != col.width)
                            throw error(r, c, "series gates of unequal width need a contact between them");
                    }
                }
                gate_length_[r][c] = length;
            }
        }

        // Poly of neighbouring gate columns in each half, which all reach the gate-contact track
        const int pad_poly = rules_.contact + 2 * rules_.poly_enclosure;
        for (int half = 0; half < 2; ++half)
            for (int c = 0; c + 1 < stick_.sites; ++c) {
                int widest[2] = {0, 0};
                std::string net[2];
                int row_of_widest[2] = {0, 0};
                for (int k = 0; k < 2; ++k)
                    for (int r : {half ? TopNmos : BottomNmos, half ? TopPmos : BottomPmos}) {
                        auto found = gate_length_[r].find(c + k);
                        if (found == gate_length_[r].end())
                            continue;
                        net[k] = stick_.rows[r].columns[std::size_t(c + k)].net;
                        if (std::max(found->second, pad_poly) > widest[k]) {
                            widest[k] = std::max(found->second, pad_poly);
                            row_of_widest[k] = r;
                        }
                    }
                if (!widest[0] || !widest[1] || net[0] == net[1])
                    continue;
                if (kit_.site_width - widest[0] / 2 - widest[1] / 2 < rules_.gate_space) {
                    int k = widest[0] >= widest[1] ? 0 : 1;
                    throw error(row_of_widest[k], c + k, "gate length " + std::to_string(widest[k]) +
                                                             " nm leaves too little poly space to gate " +
                                                             net[1 - k] + " in the next column");
                }
            }

        // One gate net per column in each half
        for (int half = 0; half < 2; ++half) {
            int nrow = half ? TopNmos : BottomNmos;
            int prow = half ? TopPmos : BottomPmos;
            for (int c = 0; c < stick_.sites; ++c) {
                const auto& n = stick_.rows[nrow].columns[c];
                const auto& p = stick_.rows[prow].columns[c];
                if (n.kind == ColumnKind::Gate && p.kind == ColumnKind::Gate && n.net != p.net)
                    throw error(prow, c, "gate " + p.net + " shares its column with gate " + n.net +
                                             " of the NMOS row; a column holds one gate net in each half");
            }
        }
    }

    void draw_template()
    {
        const int W = grid_.width, H = grid_.height;
        const int template_width = kit_.ptap_activ.width();
        auto across = [&](const Rect& t) {
            return Rect{t.x0 - kit_.ptap_activ.x0, t.y0, W + (t.x1 - kit_.ptap_activ.x0 - template_width), t.y1};
        };

        // Wells and implants
        Rect nwell = across(kit_.nwell);
        grid_.shapes.push_back({Layer::NWell, {nwell.x0, nwell.y0, nwell.x1, H - nwell.y0}, ""});
        for (int half = 0; half < 2; ++half) {
            add(half, Layer::pSD, across(kit_.psd_tap));
            add(half, Layer::pSD, across(kit_.psd_pmos));
        }

        // Tap strips with a contact on every site column
        for (int half = 0; half < 2; ++half)
            add(half, Layer::Activ, across(kit_.ptap_activ), "VSS");
        add(0, Layer::Activ, across(kit_.ntap_activ), "VDD");
        for (int x : grid_.columns) {
            for (int half = 0; half < 2; ++half)
                add(half, Layer::Cont, centred(x, 0, kit_.tap_contact, kit_.tap_contact), "VSS");
            add(0, Layer::Cont, centred(x, half_height_, kit_.tap_contact, kit_.tap_contact), "VDD");
        }

        // Rails
        const char* rail_nets[] = {"VSS", "VDD", "VSS"};
        for (int i = 0; i < 3; ++i)
            grid_.shapes.push_back({Layer::Metal1,
                                    {0, grid_.rails[i] - kit_.rail_width / 2, W, grid_.rails[i] + kit_.rail_width / 2},
                                    rail_nets[i]});

        grid_.shapes.push_back({Layer::prBoundary, {0, 0, W, H}, ""});
    }

    void draw_diffusion(int half)
    {
        const int half_activ = rules_.contact / 2 + rules_.activ_enclosure;
        for (int r : {half ? TopNmos : BottomNmos, half ? TopPmos : BottomPmos}) {
            const auto& columns = stick_.rows[r].columns;
            const int n = int(columns.size());
            const bool pmos = is_pmos_row(r);
            const auto& tracks = pmos ? pmos_tracks_ : nmos_tracks_;

            for (int c = 0; c < n; ++c) {
                const auto& col = columns[c];
                const int x = grid_.columns[c];
                if (col.kind == ColumnKind::Gate) {
                    auto range = band_range(r, col.width);
                    add(half, Layer::Activ, {grid_.columns[c - 1], range.first, grid_.columns[c + 1], range.second});
                    continue;
                }
                if (col.kind != ColumnKind::Diffusion)
                    continue;

                // Contact column
                int height = contact_height(r, c);
                int shift = contact_shift(r, c);
                auto range = band_range(r, height);
                add(half, Layer::Activ, {x + shift - half_activ, range.first, x + shift + half_activ, range.second});

                // Contacts centred in the Activ
                int count = (height - 2 * rules_.activ_enclosure - rules_.contact) /
                                (rules_.contact + rules_.contact_space) + 1;
                int span = count * rules_.contact + (count - 1) * rules_.contact_space;
                int start = round_down((range.first + range.second - span) / 2, 5);
                for (int i = 0; i < count; ++i) {
                    int y0 = start + i * (rules_.contact + rules_.contact_space);
                    add(half, Layer::Cont, {x + shift - rules_.contact / 2, y0, x + shift + rules_.contact / 2,
                                            y0 + rules_.contact}, col.net);
                }

                // Metal1 strip over the contacts, reaching the row's tracks that it would crowd anyway
                Rect strip{std::min(x - rules_.metal1_width / 2, x + shift - rules_.contact / 2),
                           start - rules_.metal1_endcap,
                           std::max(x + rules_.metal1_width / 2, x + shift + rules_.contact / 2),
                           start + span + rules_.metal1_endcap};
                for (int t : tracks) {
                    Rect square = centred(x, t, rules_.metal1_width, rules_.metal1_width);
                    if (gap(square, strip) < rules_.metal1_space) {
                        strip.y0 = std::min(strip.y0, square.y0);
                        strip.y1 = std::max(strip.y1, square.y1);
                    }
                }

                // Toward the rail: joined for a supply, else as far as Metal1 space allows, for area
                int rail_edge = pmos ? half_height_ - kit_.rail_width / 2 : kit_.rail_width / 2;
                if (col.net == "VSS")
                    strip.y0 = 0;
                else if (col.net == "VDD")
                    strip.y1 = half_height_;
                else if (pmos)
                    strip.y1 = std::max(strip.y1, rail_edge - rules_.metal1_space);
                else
                    strip.y0 = std::min(strip.y0, rail_edge + rules_.metal1_space);
                add(half, Layer::Metal1, strip, col.net);
            }
        }
    }

    void draw_gates(int half)
    {
        const int nrow = half ? TopNmos : BottomNmos;
        const int prow = half ? TopPmos : BottomPmos;
        const int pad_poly = rules_.contact + 2 * rules_.poly_enclosure;
        const int pad_metal = rules_.metal1_pad;
        std::vector<std::string> pad_net(std::size_t(stick_.sites));

        for (int c = 0; c < stick_.sites; ++c) {
            const auto& n = stick_.rows[nrow].columns[c];
            const auto& p = stick_.rows[prow].columns[c];
            if (n.kind != ColumnKind::Gate && p.kind != ColumnKind::Gate)
                continue;
            const std::string& net = n.kind == ColumnKind::Gate ? n.net : p.net;
            const int x = grid_.columns[c];

            if (n.kind == ColumnKind::Gate) {
                int length = gate_length_[nrow].at(c);
                auto range = band_range(nrow, n.width);
                add(half, Layer::GatPoly,
                    {x - length / 2, range.first - rules_.endcap, x - length / 2 + length, gap_track_ + pad_poly / 2},
                    net);
            }
            if (p.kind == ColumnKind::Gate) {
                int length = gate_length_[prow].at(c);
                auto range = band_range(prow, p.width);
                add(half, Layer::GatPoly,
                    {x - length / 2, gap_track_ - pad_poly / 2, x - length / 2 + length, range.second + rules_.endcap},
                    net);
            }

            // Gate contact between the rows
            add(half, Layer::GatPoly, centred(x, gap_track_, pad_poly, pad_poly), net);
            add(half, Layer::Cont, centred(x, gap_track_, rules_.contact, rules_.contact), net);
            add(half, Layer::Metal1, centred(x, gap_track_, pad_metal, pad_metal), net);
            pad_net[c] = net;

            // Join neighbouring contacts of one net
            if (c > 0 && pad_net[c - 1] == net) {
                add(half, Layer::GatPoly, {grid_.columns[c - 1], gap_track_ - pad_poly / 2, x, gap_track_ + pad_poly / 2}, net);
                add(half, Layer::Metal1, {grid_.columns[c - 1], gap_track_ - pad_metal / 2, x, gap_track_ + pad_metal / 2}, net);
            }
        }
    }

    Rect point_square(const GridPoint& p) const
    {
        return centred(grid_.columns[p.column], grid_.tracks[p.track], rules_.metal1_width, rules_.metal1_width);
    }

    // Terminals: the grid points under each piece of a net's fixed Metal1
    void collect_terminals()
    {
        std::map<std::string, std::vector<Rect>> metal;
        for (const auto& s : grid_.shapes)
            if (s.layer == Layer::Metal1 && !s.net.empty())
                metal[s.net].push_back(s.box);
        for (const auto& pin : grid_.pins)
            metal[pin.net].push_back(pin.bar);

        grid_.nets.clear();
        std::map<GridPoint, std::string> owner;
        for (const auto& entry : metal) {
            if (is_supply(entry.first))
                continue;
            GridNet net{entry.first, {}};
            for (const auto& group : touching_groups(entry.second)) {
                Terminal terminal;
                for (int col = 0; col < int(grid_.columns.size()); ++col)
                    for (int t = 0; t < int(grid_.tracks.size()); ++t) {
                        GridPoint p{col, t};
                        for (int i : group)
                            if (entry.second[i].overlaps(point_square(p))) {
                                terminal.points.push_back(p);
                                break;
                            }
                    }
                if (terminal.points.empty())
                    throw error("net " + entry.first + " has Metal1 that reaches no grid point");
                net.terminals.push_back(terminal);
            }
            grid_.nets.push_back(net);
        }
    }

    // Whether a new Metal1 shape of a net keeps its space to the fixed Metal1
    bool metal1_clear(const Rect& box, const std::string& net) const
    {
        for (const auto& s : grid_.shapes) {
            if (s.layer != Layer::Metal1)
                continue;
            double d = gap(box, s.box);
            bool joined = s.net == net && box.touches(s.box);
            if (!joined && d < rules_.metal1_space)
                return false;
        }
        for (const auto& pin : grid_.pins) {
            double d = gap(box, pin.bar);
            if (!(pin.net == net && box.touches(pin.bar)) && d < rules_.metal1_space)
                return false;
        }
        return box.x0 >= rules_.metal1_space / 2 && box.x1 <= grid_.width - rules_.metal1_space / 2;
    }

    // Each pin is a Metal1 bar over three columns on one track, so that two block Metal2 tracks cross it.
    // Of the free bars, the one whose centre is nearest the pin's column wins, then the one nearest the
    // net's terminals. A tie goes to the right-hand centre and then to the lower track.
    void place_pins()
    {
        std::set<std::string> used;
        for (int r = 0; r < 4; ++r)
            for (const auto& col : stick_.rows[r].columns)
                if (col.kind != ColumnKind::Empty)
                    used.insert(col.net);

        for (const auto& pin : stick_.pins) {
            if (!used.count(pin.net))
                throw std::runtime_error(stick_.path + ":" + std::to_string(pin.line) + ": pin " + pin.net +
                                         " is on a net that no device uses");
            if (pin.column < 0 || pin.column >= stick_.sites)
                throw std::runtime_error(stick_.path + ":" + std::to_string(pin.line) + ": pin " + pin.net +
                                         " column " + std::to_string(pin.column) + " is outside the cell");
            if (stick_.sites < 3)
                throw std::runtime_error(stick_.path + ": a pin bar needs at least three sites");
            if (pin.track >= int(grid_.tracks.size()))
                throw std::runtime_error(stick_.path + ":" + std::to_string(pin.line) + ": pin " + pin.net +
                                         " track " + std::to_string(pin.track) + " is outside the cell's " +
                                         std::to_string(grid_.tracks.size()) + " tracks");
            const GridNet* net = grid_.find_net(pin.net);

            // Free bars, right-hand centres first
            bool placed = false;
            std::pair<int, int> best_rank;  // distance from the pin's column, cost
            Rect best_bar;
            for (int centre = stick_.sites - 2; centre >= 1; --centre)
                for (int t = 0; t < int(grid_.tracks.size()); ++t) {
                    Rect bar{grid_.columns.at(std::size_t(centre - 1)) - rules_.metal1_width / 2,
                             grid_.tracks.at(std::size_t(t)) - rules_.metal1_width / 2,
                             grid_.columns.at(std::size_t(centre + 1)) + rules_.metal1_width / 2,
                             grid_.tracks.at(std::size_t(t)) + rules_.metal1_width / 2};
                    if ((pin.track >= 0 && t != pin.track) || !metal1_clear(bar, pin.net))
                        continue;

                    // Steps to the nearest terminal point, four more across the middle rail
                    int cost = 1 << 20;
                    if (net)
                        for (const auto& term : net->terminals)
                            for (const auto& p : term.points) {
                                int dc = std::max({0, p.column - (centre + 1), (centre - 1) - p.column});
                                int dt = std::abs(p.track - t);
                                if (grid_.half[std::size_t(p.track)] != grid_.half[std::size_t(t)])
                                    dt += 4;
                                cost = std::min(cost, dc + dt);
                            }

                    std::pair<int, int> rank{std::abs(centre - pin.column), cost};
                    if (!placed || rank < best_rank) {
                        best_rank = rank;
                        best_bar = bar;
                        placed = true;
                    }
                }
            if (!placed)
                throw std::runtime_error(stick_.path + ":" + std::to_string(pin.line) + ": no free " +
                                         (pin.track >= 0 ? "bar on track " + std::to_string(pin.track) : "track") +
                                         " for pin " + pin.net);
            grid_.pins.push_back({pin.net, pin.direction, best_bar});
        }
    }

    void check_nets()
    {
        std::set<std::string> pinned;
        for (const auto& pin : grid_.pins)
            pinned.insert(pin.net);
        for (const auto& net : grid_.nets)
            if (net.terminals.size() < 2 && !pinned.count(net.name))
                throw error("net " + net.name + " joins nothing: it has one terminal and no pin");
    }
};

// Steps a tuple of counters through every value below its bounds, the last counter fastest;
// false once it has wrapped round
bool advance(std::vector<std::size_t>& counters, const std::vector<std::size_t>& bounds)
{
    for (std::size_t k = counters.size(); k-- > 0;) {
        if (++counters[k] < bounds[k])
            return true;
        counters[k] = 0;
    }
    return false;
}

std::string row_list(const std::vector<int>& rows)
{
    std::string text = rows.size() > 1 ? "open rows " : "open row ";
    for (std::size_t i = 0; i < rows.size(); ++i) {
        if (i)
            text += i + 1 == rows.size() ? " and " : ", ";
        text += row_names[rows[i]];
    }
    return text;
}

}  // namespace

Placement place_stick(const Stick& stick, const Kit& kit)
{
    Placement placement;
    placement.stick = stick;

    // Trails of each open row
    std::vector<int> open;
    std::vector<std::vector<GroupTrails>> trails;
    std::vector<std::size_t> trail_counts;
    for (int r = 0; r < 4; ++r) {
        if (!stick.rows[r].open())
            continue;
        open.push_back(r);
        trails.push_back(row_trails(stick, r));
        trail_counts.push_back(row_trail_count(trails.back()));

        // The shortest trail of the row must fit the cell
        std::size_t shortest = trails.back().size() - 1;
        for (const auto& group : trails.back()) {
            std::size_t least = group.trails.front().size();
            for (const auto& trail : group.trails)
                least = std::min(least, trail.size());
            shortest += least;
        }
        if (shortest > std::size_t(stick.sites))
            throw std::runtime_error(stick.path + ":" + std::to_string(stick.rows[r].devices_line) + ": row " +
                                     row_names[r] + " needs " + std::to_string(shortest) + " columns in a cell of " +
                                     std::to_string(stick.sites) + " sites");
    }
    if (open.empty()) {
        placement.grid = Placer(stick, kit).run();
        return placement;
    }

    // Candidates in their fixed order
    std::size_t tried = 0;
    std::string first_error;
    std::vector<std::size_t> trail(open.size(), 0);
    do {
        std::vector<std::vector<StickColumn>> columns;
        std::vector<std::size_t> start_bounds;
        for (std::size_t k = 0; k < open.size(); ++k) {
            columns.push_back(row_trail(trails[k], trail[k]));
            start_bounds.push_back(columns.back().size() <= std::size_t(stick.sites)
                                       ? std::size_t(stick.sites) - columns.back().size() + 1
                                       : 0);
        }
        if (std::count(start_bounds.begin(), start_bounds.end(), 0u))
            continue;

        std::vector<std::size_t> start(open.size(), 0);
        do {
            if (tried == candidate_limit)
                throw std::runtime_error(stick.path + ": " + row_list(open) + ": none of the first " +
                                         std::to_string(tried) +
                                         " candidates places, the most that the placer tries; the first failed with: " +
                                         first_error);
            ++tried;

            Stick candidate = stick;
            for (std::size_t k = 0; k < open.size(); ++k) {
                StickRow& row = candidate.rows[open[k]];
                row.line = row.devices_line;
                std::copy(columns[k].begin(), columns[k].end(), row.columns.begin() + long(start[k]));
            }
            try {
                placement.grid = Placer(candidate, kit).run();
            } catch (const std::runtime_error& e) {
                if (first_error.empty())
                    first_error = e.what();
                continue;
            }

            placement.stick = candidate;
            for (std::size_t k = 0; k < open.size(); ++k) {
                OpenRowOrder order;
                order.row = open[k];
                order.trail = trail[k];
                order.trails = trail_counts[k];
                order.start = int(start[k]);
                order.columns = columns[k];
                for (std::size_t g = 0; g < trails[k].size(); ++g)
                    if (!trails[k][g].stopped.empty())
                        order.stopped.push_back(
                            (trails[k].size() > 1 ? "group " + std::to_string(g + 1) + ": " : std::string()) +
                            trails[k][g].stopped);
                placement.orders.push_back(order);
            }
            return placement;
        } while (advance(start, start_bounds));
    } while (advance(trail, trail_counts));

    throw std::runtime_error(stick.path + ": " + row_list(open) + ": none of the " + std::to_string(tried) +
                             " candidates places; the first failed with: " + first_error);
}

GridCell place(const Stick& stick, const Kit& kit)
{
    return place_stick(stick, kit).grid;
}

}  // namespace cairn
