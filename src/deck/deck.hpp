// ------------------------------------------------------------------
// deck.hpp  SPICE deck templates and testbench assembly
// ------------------------------------------------------------------
#pragma once

#include <filesystem>
#include <map>
#include <string>
#include <vector>

#include "common/corners.hpp"
#include "netlist/netlist.hpp"

namespace oa {

namespace fs = std::filesystem;

// ------------------------------------------------------------------
// Template filling
// ------------------------------------------------------------------

// Fills every {{key}}. A key left unfilled or a value never used is an error,
// so a renamed placeholder cannot pass silently.
std::string render_text(const std::string& text, const std::string& origin,
                        const std::map<std::string, std::string>& values);
std::string render_template(const fs::path& template_path,
                            const std::map<std::string, std::string>& values);

// Template under the project's spice/ folder
fs::path spice_template(const std::string& name);

// SPICE number text with engineering precision
std::string spice_number(double value);

// ------------------------------------------------------------------
// Bench assembly
// ------------------------------------------------------------------

// Head, one testbench and tail of a deck template, cut at the lines
// "* bench begin" and "* bench end", or at those of another section name
struct DeckParts {
    std::string head;
    std::string bench;
    std::string tail;
};

DeckParts split_template(const fs::path& path, const std::string& section = "bench");
DeckParts split_text(const std::string& text, const std::string& origin, const std::string& section);

// Instance nodes in subcircuit port order. Supplies go to their rails, the
// named ports to their bench nodes and side inputs to a rail; an output not
// named is left open on a node of its own, and an input with no level fails.
std::string bench_instance_nodes(const Cell& cell, const std::vector<std::string>& outputs,
                                 const std::map<std::string, std::string>& named,
                                 const Assignment& side, const std::string& bench,
                                 const std::string& label);

// Head keys that every deck takes from its corner: section, netlist, temp
// and vdd
std::map<std::string, std::string> corner_values(const Corner& corner);

// Head with the corner's model section, the kit netlist, temperature and
// supply, then the benches, then the tail's transient step and stop. A
// template may take more head and tail keys, such as a sample's number and
// its alter lines.
std::string assemble_deck(const DeckParts& parts, const fs::path& template_path,
                          const Corner& corner, const std::string& benches, double step,
                          double stop, const std::map<std::string, std::string>& head_values = {},
                          const std::map<std::string, std::string>& tail_values = {});

// ngspice path of the PSP instance of one kit transistor inside a cell
// instance, e.g. n.xb0.xn0.nsg13_lv_nmos, as alter and print take it
std::string transistor_instance(const std::string& cell_instance, const Transistor& transistor);

// A whole-file deck with the same head keys as assemble_deck besides its own
std::string render_corner_deck(const fs::path& template_path, const Corner& corner,
                               std::map<std::string, std::string> values);

}  // namespace oa
