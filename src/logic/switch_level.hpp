// ------------------------------------------------------------------
// switch_level.hpp  Switch-level levels of the nodes of a cell
// ------------------------------------------------------------------
#pragma once

#include <map>
#include <string>
#include <vector>

#include "logic/stages.hpp"
#include "netlist/netlist.hpp"

namespace oa {

enum class Level { Zero, One, Z, X };

using Levels = std::map<std::string, Level>;

// Maybe is a transistor whose gate is unknown, as while its input toggles
enum class Conduction { Off, On, Maybe };

// Gates, shared with the arcs
Conduction conduction(MosType type, Level gate);
Level gate_level(const Cell& cell, const Levels& levels, const std::string& net);

// Stages settled in order
Levels settle(const Cell& cell, const std::vector<Stage>& stages, Levels levels);

}  // namespace oa
