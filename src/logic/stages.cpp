// ------------------------------------------------------------------
// stages.cpp  Channel-connected stages of a cell
// ------------------------------------------------------------------
#include "logic/stages.hpp"

#include <algorithm>
#include <deque>
#include <map>
#include <numeric>
#include <set>

#include "common/error.hpp"

namespace oa {

namespace {

class Components {
public:
    explicit Components(size_t count) : parent_(count) {
        std::iota(parent_.begin(), parent_.end(), 0);
    }
    size_t root(size_t index) {
        while (parent_[index] != index) index = parent_[index] = parent_[parent_[index]];
        return index;
    }
    void join(size_t first, size_t second) { parent_[root(first)] = root(second); }

private:
    std::vector<size_t> parent_;
};

}  // namespace

std::vector<Stage> channel_components(const Cell& cell) {
    const size_t count = cell.transistors.size();
    Components components(count);
    std::map<std::string, size_t> first_on_net;
    for (size_t index = 0; index < count; ++index) {
        const Transistor& transistor = cell.transistors[index];
        for (const std::string& net : {transistor.drain, transistor.source}) {
            if (cell.is_supply(net)) continue;
            auto [found, fresh] = first_on_net.emplace(net, index);
            if (!fresh) components.join(index, found->second);
        }
    }

    std::map<size_t, size_t> stage_of_root;
    std::vector<Stage> stages;
    for (size_t index = 0; index < count; ++index) {
        auto [found, fresh] = stage_of_root.emplace(components.root(index), stages.size());
        if (fresh) stages.emplace_back();
        stages[found->second].transistors.push_back(static_cast<int>(index));
    }

    for (auto& stage : stages) {
        std::set<std::string> inputs;
        std::set<std::string> nodes;
        for (int index : stage.transistors) {
            const Transistor& transistor = cell.transistors[index];
            if (!cell.is_supply(transistor.gate)) inputs.insert(transistor.gate);
            for (const std::string& net : {transistor.drain, transistor.source}) {
                if (!cell.is_supply(net)) nodes.insert(net);
            }
        }
        stage.inputs.assign(inputs.begin(), inputs.end());
        stage.nodes.assign(nodes.begin(), nodes.end());
    }
    return stages;
}

// Kahn's order from the cell inputs. Stages left over sit on or behind a loop.
std::vector<Stage> order_stages(const Cell& cell, const std::vector<Stage>& stages) {
    std::map<std::string, size_t> producer;
    for (size_t index = 0; index < stages.size(); ++index) {
        for (const auto& node : stages[index].nodes) producer[node] = index;
    }

    std::vector<std::set<size_t>> feeds(stages.size());
    std::vector<size_t> waiting(stages.size(), 0);
    for (size_t index = 0; index < stages.size(); ++index) {
        std::set<size_t> sources;
        for (const auto& input : stages[index].inputs) {
            auto found = producer.find(input);
            if (found == producer.end()) continue;
            if (found->second == index) {
                throw Error(cell.name + " is sequential: node " + input +
                            " drives a gate of its own stage; feedback is refused");
            }
            sources.insert(found->second);
        }
        for (size_t source : sources) feeds[source].insert(index);
        waiting[index] = sources.size();
    }

    std::vector<Stage> ordered;
    std::vector<bool> placed(stages.size(), false);
    std::deque<size_t> ready;
    for (size_t index = 0; index < stages.size(); ++index) {
        if (waiting[index] == 0) ready.push_back(index);
    }
    while (!ready.empty()) {
        const size_t index = ready.front();
        ready.pop_front();
        placed[index] = true;
        ordered.push_back(stages[index]);
        for (size_t target : feeds[index]) {
            if (--waiting[target] == 0) ready.push_back(target);
        }
    }
    if (ordered.size() == stages.size()) return ordered;

    // Trim stages that feed nothing unplaced until only the loop remains
    std::set<size_t> loop;
    for (size_t index = 0; index < stages.size(); ++index) {
        if (!placed[index]) loop.insert(index);
    }
    for (bool trimmed = true; trimmed;) {
        trimmed = false;
        for (auto index = loop.begin(); index != loop.end();) {
            const bool feeds_loop = std::any_of(feeds[*index].begin(), feeds[*index].end(),
                                                [&](size_t target) { return loop.count(target) > 0; });
            if (feeds_loop) {
                ++index;
            } else {
                index = loop.erase(index);
                trimmed = true;
            }
        }
    }
    std::set<std::string> nets;
    for (size_t index : loop) {
        for (const auto& input : stages[index].inputs) {
            auto found = producer.find(input);
            if (found != producer.end() && loop.count(found->second) > 0) nets.insert(input);
        }
    }
    std::string names;
    for (const auto& net : nets) names += (names.empty() ? "" : ", ") + net;
    throw Error(cell.name + " is sequential: loop between stages through " + names +
                "; only combinational cells are analysed");
}

void mark_stage_outputs(const Cell& cell, std::vector<Stage>& stages) {
    std::set<std::string> read;
    for (const auto& stage : stages) read.insert(stage.inputs.begin(), stage.inputs.end());
    std::set<std::string> ports(cell.ports.begin(), cell.ports.end());
    for (auto& stage : stages) {
        for (const auto& node : stage.nodes) {
            if (read.count(node) > 0 || ports.count(node) > 0) stage.outputs.push_back(node);
        }
    }
}

}  // namespace oa
