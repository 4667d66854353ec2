// ============================================================================
// summary.cpp         layer and label summary for the GDS read-back
// ============================================================================

#include <algorithm>
#include <map>

#include <nlohmann/json.hpp>

#include "writers.hpp"

namespace ipcalm {

namespace {

std::string layer_text(const LayerId &layer) {
    return std::to_string(layer.number) + "/" + std::to_string(layer.datatype);
}

}  // namespace

void write_summary(const Cell &cell, std::ostream &out) {
    nlohmann::ordered_json summary;
    summary["cell"] = cell.name;
    summary["width_nm"] = cell.width;
    summary["height_nm"] = cell.height;

    // bounding box over shapes only, labels excluded
    if (cell.shapes.empty()) {
        summary["bbox"] = nullptr;
    } else {
        Rect box = cell.shapes.front().rect;
        for (const Shape &shape : cell.shapes) {
            box.x0 = std::min(box.x0, shape.rect.x0);
            box.y0 = std::min(box.y0, shape.rect.y0);
            box.x1 = std::max(box.x1, shape.rect.x1);
            box.y1 = std::max(box.y1, shape.rect.y1);
        }
        summary["bbox"] = {box.x0, box.y0, box.x1, box.y1};
    }

    // shape count and summed area per layer, overlaps counted twice as in the GDS
    std::map<LayerId, std::pair<std::int64_t, Coord>> layers;
    for (const Shape &shape : cell.shapes) {
        auto &[count, area] = layers[shape.layer];
        count += 1;
        area += shape.rect.area();
    }
    summary["layers"] = nlohmann::ordered_json::object();
    for (const auto &[layer, totals] : layers)
        summary["layers"][layer_text(layer)] = {{"shapes", totals.first}, {"area_nm2", totals.second}};

    summary["labels"] = nlohmann::ordered_json::array();
    for (const Label &label : cell.labels)
        summary["labels"].push_back({{"text", label.text}, {"layer", layer_text(label.layer)}, {"x", label.x}, {"y", label.y}});

    out << summary.dump(2) << "\n";
}

}  // namespace ipcalm
