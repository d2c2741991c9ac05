#include <cerrno>
#include <cstring>
#include <filesystem>
#include <fstream>
#include <system_error>

#include <unistd.h>

#include "geom/error.hpp"
#include "write/writers.hpp"

namespace zgs {

namespace {

void remove_all(const std::vector<std::string>& paths)
{
    for (const std::string& path : paths) {
        std::error_code ignored;
        std::filesystem::remove(path, ignored);
    }
}

}  // namespace

void write_files(const std::vector<std::pair<std::string, std::string>>& files)
{
    // a folder in the way would fail the rename after others had been renamed
    for (const auto& [path, bytes] : files) {
        std::error_code error;
        if (std::filesystem::is_directory(path, error))
            throw ZgsError("cannot write " + path + ": a folder of that name is in the way");
    }

    // the process id keeps two runs that write into one folder apart
    std::vector<std::string> parts;
    for (const auto& [path, bytes] : files) {
        std::string part = path + ".part" + std::to_string(getpid());
        parts.push_back(part);
        errno = 0;
        std::ofstream file(part, std::ios::binary | std::ios::trunc);
        if (!file) {
            std::string reason = errno ? std::strerror(errno) : "cannot open";
            remove_all(parts);
            throw ZgsError("cannot write " + path + ": " + reason);
        }
        file.write(bytes.data(), static_cast<std::streamsize>(bytes.size()));
        file.close();
        if (!file) {
            remove_all(parts);
            throw ZgsError("error while writing " + path);
        }
    }

    for (size_t i = 0; i < files.size(); ++i) {
        std::error_code error;
        std::filesystem::rename(parts[i], files[i].first, error);
        if (error) {
            remove_all({parts.begin() + static_cast<long>(i), parts.end()});
            throw ZgsError("cannot write " + files[i].first + ": " + error.message());
        }
    }
}

}  // namespace zgs
