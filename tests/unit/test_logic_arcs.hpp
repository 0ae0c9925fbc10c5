// ------------------------------------------------------------------
// test_logic_arcs.hpp  Arc lookup for logic tests
// ------------------------------------------------------------------
#pragma once

#include <string>

#include "common/error.hpp"
#include "logic/logic.hpp"

namespace oa::testing_logic {

inline const Arc& find_arc(const CellLogic& logic, const std::string& input, TimingType type) {
    for (const auto& arc : logic.arcs) {
        if (arc.input == input && arc.type == type) return arc;
    }
    throw Error(logic.cell + " has no arc from " + input);
}

}  // namespace oa::testing_logic
