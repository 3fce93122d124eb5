// The inventory of the kit on this machine, with the project's plan and locked corners, taken once per
// test run
#pragma once

#include <unistd.h>

#include <filesystem>
#include <string>

#include "inventory/inventory.h"
#include "kit/header.h"

namespace zoset::inventory {

inline Input real_input()
{
    std::string source = ZOSET_SOURCE_DIR;
    Input input;
    input.kit_root = kit::pdk_root();
    input.folders = kit_folders(input.kit_root);
    input.plan = read_plan(source + "/cells/plan.txt");
    for (const char* name : {"hd", "hdll"}) {
        for (const auto& corner : read_locked_corners(source + "/signoff/" + name + ".limits.toml", "delivered"))
            input.locked.push_back(corner);
        for (const auto& corner : read_locked_corners(source + "/signoff/" + name + "-kit.limits.toml", "comparison"))
            input.locked.push_back(corner);
    }
    return input;
}

inline const Inventory& real_inventory()
{
    static const Inventory taken = take(real_input());
    return taken;
}

// JSON of the real inventory, for code that loads it from a file
inline const std::string& real_inventory_path()
{
    static const std::string path = [] {
        auto folder = std::filesystem::temp_directory_path() / ("zoset-inventory-" + std::to_string(getpid()));
        std::filesystem::create_directories(folder);
        std::string file = (folder / "inventory.json").string();
        write_json(real_inventory(), file);
        return file;
    }();
    return path;
}

}  // namespace zoset::inventory
